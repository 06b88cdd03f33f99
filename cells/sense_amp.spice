* sense_amp: per-column StrongARM latch with a static SR-latch output, for subpuf reads.
*
* Ports: BL BLB SAE Q VDD VSS.
*   SAE low : reset; the latch's four internal nodes are pulled to VDD, the SR latch holds Q.
*   SAE high: evaluate; Q = 1 when V(BL) > V(BLB) (the cell's Q node holds 1), else Q = 0.
* The bitlines sit near VDDA (about VDD) at evaluation, so the input pair is NMOS, with the
* clocked tail below it.
*
* Node names: xl, xr = drains of the input pair (sources of the latch NMOS); sb, rb = latch
* outputs (both high in reset); BL > BLB drives sb low, s high, which sets the SR latch
* (qi = 1, qbi = 0). sb and rb see only two equal inverters, so the latch's held state does
* not load them unequally; Q = not qbi through one inverter that drives the column's Q load
* (about 10 fF).
*
* Offset. The kit's mismatch is larger than the 3.4 mV um/sqrt(WL) rule at short L: a
* 40-sample gate-voltage run (diode-connected, tt) gave 7.0 mV for 2.4/0.25, 17.1 mV for
* 1.0/0.20, 3.7 mV for 3.0/0.50, 9.5 mV for 1.0/0.40, 5.0 mV for 1.0/0.80, 13.1 mV for the
* pfet 0.84/0.20. Sensitivities from a 20 mV delvto on one device (offset staircase, tt):
* input pair 1.0, latch NMOS 0.7 to 1.25 (rises with the tail current and the latch gm: the
* bitlines sit near VDD, so the input pair works at high overdrive and gives little gain
* before the latch NMOS turn on), latch PMOS 0.03.
*   input pair 4.0/0.50:  about 3.2 mV each, sensitivity 1.0;
*   latch NMOS 1.0/0.80:  5.0 mV each, sensitivity about 1.2 with this tail: 6 mV;
*   latch PMOS 0.84/0.20: 13.1 mV each, sensitivity 0.03: 0.4 mV.
*   Estimate: sqrt(2) x sqrt(3.2^2 + 6^2) = 9.6 mV; a 30-sample mismatch run of the offset
*   staircase at tt measured 12.1 mV sigma (mean -3.1 mV): ABOVE the 10 mV target. A weaker
*   tail (0.42/1.0) gave 10.2 mV but 1.6 ns SAE to Q at ss; this cut keeps the speed.
*
* Current: 3.4 to 4.6 uA a column over the corners at 50 MHz with Q toggling every read
* (4.0 uA at tt: 64 uA for 16, over the 60 uA share). No static current: once latched, the
* losing side's latch NMOS has its gate at VSS, and in reset the tail is off.
*
* Junctions: contacted diffusion of 0.29 um beside each gate (ad = as = W x 0.29,
* pd = ps = 2 (W + 0.29)).

.subckt sense_amp BL BLB SAE Q VDD VSS
* tail: 0.42/0.50, current-limited on purpose: a smaller tail current lowers the input
* pair's overdrive and the latch NMOS' share of the offset; 0.50 is the longest that keeps
* SAE to Q within 1 ns at ss, 1.62 V, -40 C
xtail tail SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input pair: 4.0/0.50 (WL 2.0 um2, about 3.2 mV each); about 17 fF of gate on each bitline
xinl  xl   BL   tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinr  xr   BLB  tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch NMOS: 1.0/0.80, long for mismatch (5.0 mV each); wider raises their sensitivity as
* fast as it lowers their spread (2.0/0.80 was worse), narrower is worse in this kit
xnl   sb   rb   xl   VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.80 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr   rb   sb   xr   VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.80 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch PMOS: 0.84/0.20, restore the winning side's partner to VDD; they conduct only after
* the decision, so their mismatch hardly enters (sensitivity 0.03)
xpl   sb   rb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpr   rb   sb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset PMOS: minimum size; the outputs and xl/xr return to VDD within the 15 ns reset
* phase with ample margin, and small devices keep the switched charge low
xrsl  sb   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsr  rb   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxl  xl   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxr  xr   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output isolation: sb and rb each drive one equal inverter (s, r: both low in reset), and
* only those inverters drive the SR latch. A NAND SR latch hung on sb/rb directly loads them
* unequally by its held state (channel charge of the on gate, and the Miller kick of the side
* that has to flip the latch): it read 75 mV of systematic offset (doc/failures.md). The inverters'
* threshold is near VDD/2 (0.84 PMOS against 0.64 NMOS): early enough for speed, and the
* losing output's dip during evaluation stays above it at every corner (0 wrong reads in
* the column bench); they load sb/rb by about 2 fF each.
xisp  s    sb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisn  s    sb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xirp  r    rb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirn  r    rb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* SR latch, NOR2 x 2: qi = NOR(r, qbi), qbi = NOR(s, qi); s = 1 (BL > BLB) gives qbi = 0
* and qi = 1; s = r = 0 (SAE low) holds.
* Defined start: a bistable latch always has a third, metastable DC solution, and the
* operating point can land on it (it did with equal gates: failures.md). The feedback
* devices are therefore unequal: in gate A (qi) the qbi input has a strong NMOS (1.0/0.15)
* against a weak series PMOS (0.84/0.50), so A's threshold, and with it qbi at the
* metastable point, sits low (0.63 to 0.72 V over the corners); the Q driver switches high
* (strong PMOS), so even a latch forced onto its metastable point gives Q within 40 mV of
* VDD at tt, ss, ff, sf and fs; the first read then sets it.
* gate A: qi = NOR(r, qbi); 0.84 NMOS on r drops qi fast on a read of 0
xap1  pa   r    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap2  qi   qbi  pa   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.50 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan1  qi   r    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan2  qi   qbi  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate B: qbi = NOR(s, qi); its series PMOS (2.0 each) charge qbi (Q driver, gate A) fast
* on a read of 0, its 0.84 NMOS on s discharges it on a read of 1
xbp1  pb   s    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2  qbi  qi   pb   VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1  qbi  s    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2  qbi  qi   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q driver, Q = not qbi: one inverter of high threshold (PMOS 2.52/0.15 against NMOS
* 1.0/0.15), see "defined start" above; it drives the 10 fF Q load in about 0.15 ns at ss
xop   Q    qbi  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xon   Q    qbi  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp
