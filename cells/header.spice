* header: PMOS power header of subpuf with a Miller-controlled supply ramp.
*
* Ports: VDDH (header source, tied to VDD on chip), VDDA (array supply), PWR_EN, RSEL
* (VDD-level inputs), PWR_OK (VDD-level output), VDD, VSS.
*
* Principle. The switch xsw (VDDH -> VDDA) has its gate G pulled down by a ramp current
* I_r from a mirror; the Miller capacitor xcm (VDDA to plate M, M to G through the
* nulling resistor xrz and the transmission gate xtgn/xtgp) closes the loop, so while the
* switch conducts in saturation G stays put and all of I_r flows through C_M:
*     dVDDA/dt = I_r / C_M,    t(10->90 %) = 0.8 VDDH C_M / I_r.
* The switch current is (C_L + C_M) dVDDA/dt, with C_L the decoupling plus the array.
*
* Bias (on only while RAMP = 1). I_ref = (VDD - V_GS(xnb)) / R_b, R_b a high_po resistor,
* mirrored by long NMOS at low overdrive (W/L = 2 at about 2 uA: V_ov about 0.1 V):
*     slow sink (RSEL = 1)  0.51 I_ref       fast sink (RSEL = 0)  (0.51 + 0.875) I_ref
* so the fast/slow ratio is 2.7, near 5.0 / 1.8 us. No self-biased loop: there is no
* start-up state to show; the reference is the resistor across a diode.
*
* Ramp-done. A PMOS pair compares VDDA with VDDH - I_d R_off (I_d = 0.5 I_ref): the
* reference diode xpd and the detector xpx are equal devices carrying I_d, so the detector
* output DET rises once VDDA > VDDH - I_d R_off, about 93 % of VDDH (I_d R_off scales as
* VDD - V_GS, so the fraction holds within 1 % over 1.62 to 1.98 V). DET sets an SR latch
* of NOR gates in VDD logic; only PWR_EN = 0 clears it. PWR_OK is the latch, buffered.
* Setting the latch ends RAMP: the bias turns off (0 uA after PWR_OK), the transmission
* gate opens (C_M off the gate), M is preset to VDDH by a weak PMOS (C_M then decouples
* VDDA), and G is taken to VSS by a long weak NMOS over 100 ns or more (no kick on VDDA:
* C_M is no longer on G, and the switch Cgd is 0.1 pF against 20 pF on VDDA).
*
* Turn-off (PWR_EN = 0). The latch clears, G is pulled to VDDH (xpgu); only when a replica
* finger of the switch sees it off does the clamp xncl pull VDDA to VSS: break before make.
* M stays at VDDH throughout (xpmh holds it), so C_M holds VDDH with VDDA = 0: the preset
* that the next ramp needs (TG joins M and G at equal voltage: no charge sharing).
*
* Junction areas: contacted diffusion of 0.29 um beside each gate: ad = as = W x 0.29,
* pd = ps = 2 (W + 0.29), per finger.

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

.subckt header VDDH VDDA PWR_EN RSEL PWR_OK VDD VSS

* ---- input buffers, latch and mode logic (VDD)
xien  PWR_EN ENB VDD VSS header_inv
xien2 ENB    EN  VDD VSS header_inv
xirs  RSEL   RSELB VDD VSS header_inv
* SR latch: Q = NOR(ENB, QB), QB = NOR(DET, Q): reset (PWR_EN = 0) dominates, DET sets
xlq   ENB QB  Q   VDD VSS header_nor2
xlqb  DET Q   QB  VDD VSS header_nor2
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
