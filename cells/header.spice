* subpuf PMOS power header

* ---- VDD logic helpers (minimum devices; P twice N for a centred switching point)
.subckt header_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends header_inv

* two series PMOS at 1.68 um keep the NOR's rise near the inverter's
.subckt header_nor2 A B Y VDD VSS
xpa X A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb Y B X   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends header_nor2

.subckt header_schmitt A Y VDD VSS
* The feedback PMOS x5 fights the input PMOS while Y = 0, which moves the falling threshold
* down to about 0.4 VDD; x6 likewise holds Y high until A is back near VDD.
x1 PA A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2 Y  A PA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3 Y  A NA  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 NA A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x5 PA Y VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 NA Y VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Y = 1 is a second solution while A is inside the hysteresis, and a long solver step can land
* on it. A keeper holds Y low until A is below a plain threshold (0.44 to 0.59 V over the
* corners and crossings), so every A above the keeper's own return threshold has one Y.
* threshold: 3/0.15 NMOS against 0.42/4 PMOS, which puts it near the NMOS threshold
x7 AI A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8 AI A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
x9 AI AH VDD VSS header_inv
* keeper: 1/0.15 outdrives the x1-x2 pull-up at A = 0.6 V
x10 Y AH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* release hold: once AH falls, 0.42/1 pulls AI to VDD within a few ns, before the set reaches
* xfh. The fall of A at the set couples AI down through the gates of x7 and x8 (0.12 V with an
* unlimited hold on F); without this device AI sat at the threshold of x9 then, and the set
* undid itself.
* The keeper returns on a rising A at 0.60 to 0.76 V, and the clear takes A to VDD.
x11 AI AH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends header_schmitt

.subckt header VDDH VDDA PWR_EN RSEL PWR_OK VDD VSS

* ---- input buffers, latch and mode logic (VDD)
xien  PWR_EN ENB VDD VSS header_inv
xien2 ENB    EN  VDD VSS header_inv
xirs  RSEL   RSELB VDD VSS header_inv
* SR latch: Q = NOR(ENB, QB), QB = NOR(SETF, Q): reset (PWR_EN = 0) dominates, SETF sets
xlq   ENB QB  Q   VDD VSS header_nor2
xlqb  SETF Q  QB  VDD VSS header_nor2
* reset keeper: while SETF = 0 it holds Q low against the latch's own pull-up (two 1.68/0.15
* PMOS in series), so Q = 1 is no solution before the filter has timed out and no solver step
* can land on it. 1.26/0.15 sinks 3.3 times that pull-up's current at Q = VDD/2 at fs, -40 C.
xisb  SETF SETFB VDD VSS header_inv
xkq   Q SETFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* RAMP = PWR_EN and not done
xlr   ENB Q   RAMP VDD VSS header_nor2
xirb  RAMP RAMPB VDD VSS header_inv
* PWR_OK: two inverters from Q, so the output load never touches the latch
xio1  Q  QI     VDD VSS header_inv
xio2  QI PWR_OK VDD VSS header_inv

* ---- bias: I_ref = (VDD - V_GS) / R_b, about 2.3 uA at tt, only while RAMP = 1
* enable: 1/0.5 PMOS, Vds of a few mV at 2 uA
xpen  RT RAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_b: 0.35 um high_po, about 430 kohm (325 ohm/sq); sets I_ref and with it both ramp rates
xrb   RT NB VSS sky130_fd_pr__res_high_po w=0.35 l=430
* mirror diode: 8/4, V_ov about 0.1 V (low overdrive: small Vds sensitivity at the outputs)
xnb   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the mirror off while not ramping
xnbo  NB RAMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- ramp sink on G: slow 0.51 I_ref (4.1/8 of the diode), fast adds 0.875 I_ref (7/8) through an enable
xns   G  NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=4 ad=1.189 as=1.189 pd=8.78 ps=8.78
xnf   FX NB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* fast enable: Vds of a few mV at 2 uA, so the fast branch keeps its ratio
xnfe  G RSELB FX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start follower: VDDA kept above VSS while the plate travels
* Until the switch conducts, the sink pulls G and M down and C_M pulls the floating VDDA with
* them. An NMOS follower from VDDH with its gate on NB sources that charge, about 0.9 I_r, at a
* VDDA 6 to 45 mV above VSS, and turns itself off once the switch lifts VDDA. It never
* sinks current, so the ramp carries no extra load; NB at VSS keeps it off outside RAMP.
* slow: 3/1, 1.5 times the diode's W/L at VDDA = 0; 2/1 left -7 mV at -40 C. L = 1, not the
* diode's 4: 8/4 and 12/4 added two thirds to the gate area on NB and slowed the bias start,
* and at sf, fast setting, the ramp bench then set PWR_OK 100 ns after PWR_EN.
xnv   VDDH NB VDDA VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fast adds 5/1 through an enable, for 2.7 times the slow I_r
xnvf  VF NB VDDA VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnvfe VDDH RSELB VF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- switch: 40 x 5/0.15 = 200 um, about 15 ohm on at tt (read droop); subthreshold
* while ramping (tens of uA), so G sits 0.3 to 0.5 V below VDDH and the sink has headroom
xsw   VDDA G VDDH VDDH sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- Miller loop: C_M 45 x 45 um MIM, about 4 pF (I_r / C_M sets dV/dt)
xcm   VDDA M sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* nulling resistor about 1/gm of the switch at mid-ramp: moves the right-half-plane zero
* of C_M out of the loop's band. 0.35 um high_po, 5 um long: about 6 kohm
xrz   M MZ VSS sky130_fd_pr__res_high_po w=0.35 l=5
* transmission gate M-G, closed only while RAMP: 1 um devices, a few kohm, in series with xrz
xtgn  MZ RAMP  G VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp  MZ RAMPB G VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate preset: M to VDDH whenever not ramping; weak (0.42/4) so that M moves over
* hundreds of ns at ramp-done while the switch holds VDDA
xpmp  M RAMP VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- gate control
* pull-up to VDDH while PWR_EN = 0: 1/0.5, G (0.4 pF) up in about 10 ns
xpgu  G EN VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* final pull-down after ramp-done: four 0.42/10 in series (0.42/40 in all), a few uA, so G
* (0.4 pF) goes to VSS over 100 ns or more. Not 0.42/20: at ss the kit's bin for 0.42 um by
* 8 to 20 um extrapolates PSCBE1 below zero near L = 20 um (-1.3e7 at 20, +4.3e8 at 10), and
* BSIM4 then divides by zero at Vds = 0: every node NaN. Keep long NMOS of this width at
* L <= 10 um.
xngd  G   Q GD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngd2 GD1 Q GD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngd3 GD2 Q GD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngd4 GD3 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- ramp-done detector (bias I_d = 0.5 I_ref in each branch, only while RAMP)
* reference diode and detector: equal 2/1 PMOS, each with its bulk on its source
xpd   PD PD VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_off: I_d R_off about 0.12 V at tt: the threshold sits near 93 % of VDDH, above the
* 90 % point of the ramp so that t(10->90 %) is a controlled ramp
xroff PD PR VSS sky130_fd_pr__res_high_po w=0.35 l=86
xnda  PR NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx   DET PR VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndb  DET NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* park: PD at VDDH (detector off) and DET at VSS whenever not ramping
xppd  PD RAMP VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndr  DET RAMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- set filter: F precharged to VDD, discharged by 0.5 I_ref while DET is high
* precharge while PWR_EN = 0, and while DET = 0 until SETF rises: 1/0.15, F (0.25 pF) up in a
* few ns. SETF = 1 breaks the DET path, so F stays low after ramp-done and SETF holds the set.
* The SETF device sits on the F side and is off before the set parks DET low. Gated by Q and
* placed at VDD, it let the middle node's charge and a short VDD path reach F at the set,
* lifting F back over the set threshold.
xfpe  F EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpd  FP DET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpq  F SETF FP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink: 4/4 as xnda and xndb (0.5 I_ref), switched at F so that F shares no charge at DET rise
xfs   F DET FS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfm   FS NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_F: 11 x 11 um MIM, about 0.25 pF: hold about 270 ns at tt, 186 ns at ff
xcf   F VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* hold F low after the set: a short 0.42/0.15 device, so that turning it on couples little
* charge into F. A 0.42/10 stack here coupled the rise of Q through its gate area onto F,
* about 45 mV at ff, back over the set threshold: SETF fell and the reset keeper cleared the
* latch again. The reset keeper allows Q = 1 only once SETF is 1.
xfh   F Q FH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold current limit: two 0.42/8 at VDD, 1.8 uA (ss, 85 C) to 6.8 uA (ff, -40 C), so the hold
* moves C_F (0.22 pF at ff) by at most about 0.7 V in a 20 ns solver step, against 1.3 V to the
* Schmitt's low threshold. With the short device alone, F low, SETF and Q high was a
* consistent solution of one long step (xfh emptying C_F within it), and the solver landed on
* it: PWR_OK set with DET at 0.2 to 0.6 V, and the array collapsed in the ramp-done step.
xfhl  FH VDD FH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfhl2 FH2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Schmitt trigger on F: SETF = 1 only once F is below the low threshold
xsch  F SETF VDD VSS header_schmitt

* ---- clamp, break before make: CLAMP = not PWR_EN and the switch off
* The switch's |Vt| (about 1 V) is too close to VDDH for an inverter on G to tell on from
* off, so a replica finger (5/0.15, 1/40 of xsw, same gate) is compared with a weak sink
* (four 0.42/10 in series, 0.42/40 as above, about 2 uA, on only while PWR_EN = 0): SWON
* falls once the switch carries less than about 40 x 2 uA = 80 uA, i.e. G is within about
* 0.5 V of VDDH.
xprp  SWON G VDDH VDDH sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnrs1 SWON ENB SW1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrs2 SW1  ENB SW2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrs3 SW2  ENB SW3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrs4 SW3  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlc   SWON EN CLAMP VDD VSS header_nor2
xicl  CLAMP CLAMPB VDD VSS header_inv
* plate hold while clamping: 1/0.15 keeps M at VDDH while VDDA falls by 1.8 V in tens of ns
* (C_M = 4 pF: about 0.2 mA for 40 ns), so nothing pulls M below VSS
xpmh  M CLAMPB VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: 4/0.15 NMOS, about 1 mA at 1.62 V: 20 pF on VDDA to near 0 in under 100 ns
xncl  VDDA CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- VDDA decoupling: 60 x 60 um MIM, about 7.2 pF; with C_M (at VDDH after ramp-done)
* about 11 pF on VDDA. The 200 um switch (on-resistance estimated 15 to 25 ohm, not yet
* measured) refills each precharge edge within a fraction of a ns; ramp bench, schematic:
* 33 mV of droop at tt and ff with 1.05 to 1.12 pC a cycle, about 2.5x the architecture's
* 0.3 to 0.5 pC a read.
xcd   VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60

.ends header
