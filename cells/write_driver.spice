* write_driver: per-column write data flop and bitline pull-downs, for subpuf writes and clear.
*
* Ports: D GCLK WEN CLRI BL BLB VDD VSS.
*   D is captured at the rise of GCLK (the macro's gated clock) by a static master-slave
*   flop (transmission gates, master open while GCLK is low); its output dq is held for the
*   whole cycle.
*   WEN = 1: dq = 1 pulls BLB low (the cell's Q becomes 1), dq = 0 pulls BL low.
*   CLRI = 1: both BL and BLB low (array clear, VDDA clamped to VSS, all wordlines high).
*   Otherwise both pull-downs are off and the bitlines are left to precharge and the cells.
* Gate logic: gblb = (WEN and dq) or CLRI, gbl = (WEN and dqb) or CLRI, each an AOI21
* followed by an inverter that drives its pull-down.
*
* Pull-down sizing: the bitline carries about 25 fF (10 fF wire, 18 cell drains, precharge,
* sense-amplifier gate). At fs, 1.62 V, -40 C (slow NMOS) a 1.5/0.15 NMOS sinks about
* 0.45 mA, so the bitline is at VSS in about 0.1 ns, before the wordline is up; held at VSS
* it is about 1 kohm, against the cell's access-and-pull-up path of some 30 uA: about 30 mV
* left on the bitline, far below the trip of the cell. The write margin is then the cell's
* own (access against pull-up), which the bitcell is sized for.
*
* Flop and gates use near-minimum devices; they switch once a cycle at most.
* Junctions: contacted diffusion of 0.29 um beside each gate (ad = as = W x 0.29,
* pd = ps = 2 (W + 0.29)).

.subckt write_driver D GCLK WEN CLRI BL BLB VDD VSS
* clock buffers: ckb = not GCLK, ck = GCLK again (local, clean edges for the gates)
xc1p  ckb  GCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n  ckb  GCLK VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p  ck   ckb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n  ck   ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master: D -> m while GCLK is low (transmission gate), m -> mb inverter, weak keeper
* mb -> mk -> m closed while GCLK is high
xm1n  m    ckb  D    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p  m    ck   D    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p  mb   m    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n  mb   m    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper inverter: long channels (0.42/0.50) so it never fights D through the open gate
xi2p  mk   mb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n  mk   mb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2n  m    ck   mk   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p  m    ckb  mk   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave: mb -> s while GCLK is high, s -> dq inverter (dq = D captured), keeper
* dq -> dqb -> s closed while GCLK is low; dqb doubles as the complement output
xs1n  s    ck   mb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p  s    ckb  mb   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p  dq   s    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n  dq   s    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dqb drives the keeper gate and one AOI: normal strength, and the keeper path is the
* long-channel transmission gate below
xi4p  dqb  dq   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4n  dqb  dq   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper gate: s <- dqb while GCLK is low; long channel (0.50) so that mb wins at the
* GCLK rise even while dqb still holds the old value
xs2n  s    ckb  dqb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p  s    ck   dqb  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AOI21 for BLB: ablb = not ((WEN and dq) or CLRI); series NMOS 0.84 for equal drive
xa1n1 ablb WEN  na1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n2 na1  dq   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n3 ablb CLRI VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p1 pa1  CLRI VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p2 ablb WEN  pa1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p3 ablb dq   pa1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* AOI21 for BL: abl = not ((WEN and dqb) or CLRI)
xa2n1 abl  WEN  na2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n2 na2  dqb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n3 abl  CLRI VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p1 pa2  CLRI VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p2 abl  WEN  pa2  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p3 abl  dqb  pa2  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate drivers: 1.26/0.64 inverters charge the 1.5 um pull-down gates (about 3 fF) in well
* under 0.1 ns at ss, -40 C
xg1p  gblb ablb VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xg1n  gblb ablb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xg2p  gbl  abl  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xg2n  gbl  abl  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* bitline pull-downs: 1.5/0.15 (see the sizing note above)
xpdb  BLB  gblb VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd   BL   gbl  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends write_driver
