* write_driver: data latch and bitline pull-downs of one column

* Pull-down sizing: a bitline carries about 25 fF. At fs, 1.62 V, -40 C a 1.5/0.15 NMOS sinks
* about 0.45 mA, so the bitline is at VSS in about 0.1 ns, before the wordline is up, and about
* 30 mV stay on it against the cell's access and pull-up path: the write margin is the cell's own.

.subckt write_driver D GCLK WEN HOLD BL BLB VDD VSS
* clock buffers: local clean edges for the latch's transmission gates
xc1p  ckb  GCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n  ckb  GCLK VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p  ck   ckb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n  ck   ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data latch, open while GCLK is low: D is captured at the GCLK rise and held through the
* write pulse, which ends well before GCLK falls, so no slave stage is needed
xm1n  m    ckb  D    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p  m    ck   D    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p  dqb  m    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n  dqb  m    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p  dq   dqb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n  dq   dqb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate dq -> m while GCLK is high: long channel (0.50) so that D wins when it reopens
xm2n  m    ck   dq   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p  m    ckb  dq   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND2 for BLB: ablb = not (WEN and dq); series NMOS 0.84 for equal drive
xa1n1 ablb WEN  na1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n2 na1  dq   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p1 ablb WEN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p2 ablb dq   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND2 for BL: abl = not (WEN and dqb)
xa2n1 abl  WEN  na2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n2 na2  dqb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p1 abl  WEN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p2 abl  dqb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate drivers: 1.26/0.64 inverters charge the 1.5 um pull-down gates (about 3 fF) in well
* under 0.1 ns at ss, -40 C
xg1p  gblb ablb VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xg1n  gblb ablb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xg2p  gbl  abl  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xg2n  gbl  abl  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* bitline pull-downs: 1.5/0.15 (see the sizing note above)
xpdb  BLB  gblb VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd   BL   gbl  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bitline hold: own devices on HOLD alone, so that the release moves BL and BLB alike whatever
* the latch holds (through the pull-downs, the release kicked them by data-dependent amounts).
* 0.42/0.15 sinks about 0.1 mA: the wordlines' kick at the clear's end is gone within 1 ns.
xhb   BLB  HOLD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh    BL   HOLD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends write_driver
