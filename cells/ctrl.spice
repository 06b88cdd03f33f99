* ctrl: clock gate, input flops, self-timed wordline pulse, sense enable, write enable,
* precharge non-overlap and the clear interlock of subpuf. VDD logic.
*
* Ports
*   CLK CE WE ADDR0..ADDR3   macro inputs (CE, WE, ADDR captured at CLK rise)
*   CLR PWR_EN PWR_OK        clear request, header enable, ramp-done latch from the header
*   WLR                      far end of the replica wordline (from rowdec)
*   A0..A3                   latched row address (to rowdec)
*   GCLK                     gated clock (to the write drivers' data flops)
*   WLEN                     wordline pulse (to rowdec)
*   WEN                      write enable pulse (to the write drivers)
*   SAE                      sense enable (to the sense amplifiers), reads only
*   PCH_B                    precharge, low = on (to the array)
*   CLRI                     interlocked clear = CLR and not PWR_EN (to rowdec)
*   BLH                      bitline hold, not PWR_EN within the precharge's off time (to the write drivers)
*
* Timing of one access (tt, 1.8 V, 27 C; GCLK rise = 0):
*   ACT   = GCLK and not D(GCLK, tACT)           0 .. about 3.3 ns, the access window
*   PCH_B = ACT or WLEN or WLR or not PWR_EN     precharge off from about 0.1 ns
*   WLEN  = ACT and D(GCLK, t1)                   about 0.6 .. 3.3 ns: rises after precharge
*                                                 is off and after the flops have settled
*   SAE   = not WEQ and D(GCLK, tSAE)             about 1.8 ns until the clock's fall:
*                                                 ends only after the latch has resolved
*   WEN   = WEQ and WLEN                          writes: the cell is driven for the whole WL
* Precharge comes back only once WLR, the far end of a replica wordline, is low (R1 of the
* plan's review). The pulse is set by transistor delay chains, so it follows the corner.
* The clock is gated by PWR_OK and CE (latch transparent while CLK is low), so no access can
* start before the ramp is done and idle cycles cost no switching.

* ---- gates (private to ctrl) ----
.subckt cg_inv A Y VDD VSS wn=0.42 wp=0.84 lnl=0.15 lpl=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lpl} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnl} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cg_inv

.subckt cg_nand2 A B Y VDD VSS
* NMOS stack of two: 0.64 wide for about the pull-down of a 0.42 inverter with margin
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna Y A n1  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends cg_nand2

.subckt cg_nor2 A B Y VDD VSS
* PMOS stack of two: 1.26 wide each
xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xpb Y  B n1  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cg_nor2

.subckt cg_nor3 A B C Y VDD VSS
* PMOS stack of three: 1.68 wide each
xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb n2 B n1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc Y  C n2  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cg_nor3

* transmission gate: conducts while G = 1 (GB = 0)
.subckt cg_tg A B G GB VDD VSS
xn A G  B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp A GB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cg_tg

* clocked keeper (tri-state inverter): drives Y = not A while G = 1 (GB = 0); weak
.subckt cg_tinv A Y G GB VDD VSS
xp1 n1 A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 Y  GB n1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 Y  G  n2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n2 A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cg_tinv

* static master-slave flop, Q = D at CK rise; local clock buffers; defined by the first clock
.subckt cg_dff D CK Q VDD VSS
xi1 CK  ckb VDD VSS cg_inv
xi2 ckb cki VDD VSS cg_inv
* master: transparent while CK = 0
xt1 D  m  ckb cki VDD VSS cg_tg
xi3 m  mb VDD VSS cg_inv
xk1 mb m  cki ckb VDD VSS cg_tinv
* slave: transparent while CK = 1
xt2 mb s  cki ckb VDD VSS cg_tg
xi4 s  Q  VDD VSS cg_inv
xk2 Q  s  ckb cki VDD VSS cg_tinv
.ends cg_dff

* delay stage: a starved-by-length inverter pair, about 0.35 ns at tt into the next stage
.subckt cg_dly A Y VDD VSS
xa A  n1 VDD VSS cg_inv wn=0.42 wp=0.42 lnl=0.8 lpl=0.5
xb n1 Y  VDD VSS cg_inv wn=0.42 wp=0.42 lnl=0.8 lpl=0.5
.ends cg_dly

.subckt ctrl CLK CE WE ADDR0 ADDR1 ADDR2 ADDR3 CLR PWR_EN PWR_OK WLR
+ A0 A1 A2 A3 GCLK WLEN WEN SAE PCH_B CLRI BLH VDD VSS

* ---- clear interlock (R6): CLRI = CLR and not PWR_EN ----
xcl1 PWR_EN pwrenb VDD VSS cg_inv
xcl2 CLR pwrenb clrn VDD VSS cg_nand2
xcl3 clrn CLRI VDD VSS cg_inv wn=0.84 wp=1.68

* ---- bitline hold: BLH = not PWR_EN, inside the precharge's off time ----
* The write drivers hold every bitline at VSS while PWR_EN is low, through the clear and its
* release, so that the falling wordlines cannot leave a column's charge in its cells. The hold
* lets go as PWR_EN rises, while VDDA is still clamped near 0 V and every wordline is low.
xbh1 pwrenb holdn VDD VSS cg_inv
xbh2 holdn hold VDD VSS cg_inv
* Gate BLH with PCH_B and a delayed hold, so that it engages after the precharge is off and lets
* go after PCH_B has fallen: otherwise PCH_B's edge kicks the floating bitlines apart (47 mV at
* ff, -40 C), by the data in each write driver's latch.
xbh3 hold holdd VDD VSS cg_dly
xbh4 PCH_B holdd blhn VDD VSS cg_nand2
* BLH drives 32 gates, the two hold devices of each write driver, about 35 fF with wire
xbh5 blhn BLH VDD VSS cg_inv wn=0.84 wp=1.68

* ---- clock gate: EN = PWR_OK and CE, latched while CLK is low (R10) ----
xck1 CLK clkb VDD VSS cg_inv
xck2 clkb clki VDD VSS cg_inv
xen1 PWR_OK CE enn VDD VSS cg_nand2
xen2 enn en VDD VSS cg_inv
xlt1 en lat clkb clki VDD VSS cg_tg
xlt2 lat latb VDD VSS cg_inv
xlt3 latb lat clki clkb VDD VSS cg_tinv
xlt4 latb enl VDD VSS cg_inv
xgc1 clki enl gclkn VDD VSS cg_nand2
* GCLK drives 16 data latches in the write drivers and the five flops here: a strong buffer
xgc2 gclkn GCLK VDD VSS cg_inv wn=1.26 wp=2.52

* ---- input flops at the gated clock's rise ----
xfa0 ADDR0 GCLK A0 VDD VSS cg_dff
xfa1 ADDR1 GCLK A1 VDD VSS cg_dff
xfa2 ADDR2 GCLK A2 VDD VSS cg_dff
xfa3 ADDR3 GCLK A3 VDD VSS cg_dff
xfwe WE    GCLK weq VDD VSS cg_dff
xweb weq web VDD VSS cg_inv

* ---- delay chains from GCLK ----
* t1: two stages, about 0.6 ns: the flops (about 0.25 ns) settle before any WL rises
xd11 GCLK d1a VDD VSS cg_dly
xd12 d1a  d1  VDD VSS cg_dly
* tSAE: six stages from t1, about 1.8 ns: WL rise + split of 100 mV or more (budget 2.0 ns at ss)
xd21 d1  d2a VDD VSS cg_dly
xd22 d2a d2b VDD VSS cg_dly
xd23 d2b d2c VDD VSS cg_dly
xd24 d2c dsae VDD VSS cg_dly
* tACT: four more stages, about 3.3 ns: WL ends after SAE, and the write has about 2.5 ns
xd31 dsae d3a VDD VSS cg_dly
xd32 d3a  d3b VDD VSS cg_dly
xd33 d3b  d3c VDD VSS cg_dly
xd34 d3c  dact VDD VSS cg_dly

* ACT = GCLK and not dact
xac1 dact dactb VDD VSS cg_inv
xac2 GCLK dactb actn VDD VSS cg_nand2
xac3 actn act VDD VSS cg_inv
* WLEN = ACT and d1
xwl1 act d1 wlenn VDD VSS cg_nand2
xwl2 wlenn WLEN VDD VSS cg_inv wn=0.84 wp=1.68
* SAE = not WE and dsae (the sense amplifiers' clock: 16 latches)
xsa1 web dsae saen VDD VSS cg_nand2
xsa2 saen SAE VDD VSS cg_inv wn=1.26 wp=2.52
* WEN = WE and WLEN (16 write drivers)
xwe1 weq WLEN wenn VDD VSS cg_nand2
xwe2 wenn WEN VDD VSS cg_inv wn=1.26 wp=2.52
* PCH_B = ACT or WLEN or WLR or not PWR_EN: off during the access and the hold, on once the replica WL is low
xpc1 act WLEN WLR pcn1 VDD VSS cg_nor3
xpc2 pcn1 pcn1b VDD VSS cg_inv
xpc3 pcn1b hold pcn2 VDD VSS cg_nor2
* PCH_B drives 48 precharge gates (about 40 fF with wire)
xpc4 pcn2 PCH_B VDD VSS cg_inv wn=1.26 wp=2.52
.ends ctrl
