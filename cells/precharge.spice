* precharge: bitline precharge and equalize for one column, from the array supply VDDA.
*
* Ports: BL BLB PCH_B VDDA. PCH_B low = precharge on. It is driven from VDD logic in ctrl;
* VDDA never exceeds VDDH = VDD, so PCH_B high turns all three devices fully off.
*
* Sizing: a read discharges one bitline of about 45 fF (18 cells of drain and 45 um of wire)
* by at most 0.6 V; precharge must restore it well inside the 10 ns low phase of the 50 MHz
* cycle at ss, 1.62 V, -40 C. 0.84/0.15 PMOS: about 90 uA at tt with |Vgs| = 1.8 V, so
* 45 fF x 0.6 V / 90 uA = 0.3 ns at tt and under 1 ns at ss: ample, and small enough that the
* precharge edge charge stays near 30 fC a column.
* The equalizer (0.42/0.15) only has to cancel the last few mV between BL and BLB.

.subckt precharge BL BLB PCH_B VDDA
* precharge devices: one on each bitline
xpb  BL  PCH_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbb BLB PCH_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equalizer between the bitlines
xeq  BL  PCH_B BLB  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
