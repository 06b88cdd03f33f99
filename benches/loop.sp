* loop: phase margin of the header's Miller ramp loop at mid-ramp, loaded by the array
*
* The ramp loop is an integrator: at DC C_M is open, so a plain .op puts G at VSS and the
* switch in triode, and no unity crossing exists. This bench therefore
*   1. runs the ramp transient at the corner and takes, at VDDA = 50 % of VDDH, the gate
*      level, the VDDA level and the slope dVDDA/dt, and the capacitance that the ramp
*      charges, C_L + C_M = (charge from VDDH less the detector's bias) / (0.8 VDDH);
*   2. imposes those two levels in an .op through 1 MH inductors (open in AC) with the ramp
*      sink in place and PWR_EN high, and fails unless the .op switch current equals
*      (C_L + C_M) dV/dt within 20 % and every array cell holds the state that the transient
*      gives it at mid-ramp;
*   3. breaks the loop at the nulling resistor xrz (plate M -> MZ, on the loop's only path
*      back to the gate) with a Tian probe: the series voltage injection vt is made as its
*      exact equivalent, a current vt / R_z across xrz (R_z read in the .op from a 1 uA DC
*      test current), and the shunt current injection into MZ; the return ratio is
*        T = -1 / (1 - 1/X),  X = 2 (ip1 v2 - v1 ip2) + v1 + ip2
*      (ip: probe current MZ -> M, v: voltage at MZ; run 1 voltage, run 2 current injection);
* Figures: pm_deg, loop_gain_1khz_db, ugf_mhz, gm_db (if the phase reaches -180 degrees
* below 1 GHz), op_current_ratio, op_cells_unlike, and the levels and currents behind them.

.include ../cells/header.spice
.include ../cells/puf_array.spice

.param rsel=0
.param ton=0.5u
* first transient: past 50 % of VDDH at every corner of the setting
.param tstop1={ton + 4u + 6u*rsel}
.csparam tstop1c={tstop1}
* maximum step as in the ramp bench
.param tmax=20n
.csparam tmaxc={tmax}
.option method=gear
.nodeset v(xhdr.q)=0

* cell states for the .op: each cell and dummy on the side that the offsets below give it
* (Q low where the left pull-up is the weaker), at the levels that the transient reads at
* mid-ramp (vqh and vql, set before the .op). Without these the .op can leave decided cells
* at their metastable points, a load that the transient never shows.
.param vqh={0.5*vdd}
.param vql=0
.nodeset v(xarr.xr0c0.q)={vql} v(xarr.xr0c0.qb)={vqh} v(xarr.xr0c1.q)={vqh} v(xarr.xr0c1.qb)={vql} v(xarr.xr0c2.q)={vql} v(xarr.xr0c2.qb)={vqh} v(xarr.xr0c3.q)={vqh} v(xarr.xr0c3.qb)={vql}
+ v(xarr.xr0c4.q)={vql} v(xarr.xr0c4.qb)={vqh} v(xarr.xr0c5.q)={vqh} v(xarr.xr0c5.qb)={vql} v(xarr.xr0c6.q)={vql} v(xarr.xr0c6.qb)={vqh} v(xarr.xr0c7.q)={vqh} v(xarr.xr0c7.qb)={vql}
+ v(xarr.xr0c8.q)={vql} v(xarr.xr0c8.qb)={vqh} v(xarr.xr0c9.q)={vqh} v(xarr.xr0c9.qb)={vql} v(xarr.xr0c10.q)={vql} v(xarr.xr0c10.qb)={vqh} v(xarr.xr0c11.q)={vqh} v(xarr.xr0c11.qb)={vql}
+ v(xarr.xr0c12.q)={vql} v(xarr.xr0c12.qb)={vqh} v(xarr.xr0c13.q)={vqh} v(xarr.xr0c13.qb)={vql} v(xarr.xr0c14.q)={vql} v(xarr.xr0c14.qb)={vqh} v(xarr.xr0c15.q)={vqh} v(xarr.xr0c15.qb)={vql}
+ v(xarr.xr1c0.q)={vqh} v(xarr.xr1c0.qb)={vql} v(xarr.xr1c1.q)={vql} v(xarr.xr1c1.qb)={vqh} v(xarr.xr1c2.q)={vqh} v(xarr.xr1c2.qb)={vql} v(xarr.xr1c3.q)={vql} v(xarr.xr1c3.qb)={vqh}
+ v(xarr.xr1c4.q)={vqh} v(xarr.xr1c4.qb)={vql} v(xarr.xr1c5.q)={vql} v(xarr.xr1c5.qb)={vqh} v(xarr.xr1c6.q)={vqh} v(xarr.xr1c6.qb)={vql} v(xarr.xr1c7.q)={vql} v(xarr.xr1c7.qb)={vqh}
+ v(xarr.xr1c8.q)={vqh} v(xarr.xr1c8.qb)={vql} v(xarr.xr1c9.q)={vql} v(xarr.xr1c9.qb)={vqh} v(xarr.xr1c10.q)={vqh} v(xarr.xr1c10.qb)={vql} v(xarr.xr1c11.q)={vql} v(xarr.xr1c11.qb)={vqh}
+ v(xarr.xr1c12.q)={vqh} v(xarr.xr1c12.qb)={vql} v(xarr.xr1c13.q)={vql} v(xarr.xr1c13.qb)={vqh} v(xarr.xr1c14.q)={vqh} v(xarr.xr1c14.qb)={vql} v(xarr.xr1c15.q)={vql} v(xarr.xr1c15.qb)={vqh}
+ v(xarr.xr2c0.q)={vql} v(xarr.xr2c0.qb)={vqh} v(xarr.xr2c1.q)={vqh} v(xarr.xr2c1.qb)={vql} v(xarr.xr2c2.q)={vql} v(xarr.xr2c2.qb)={vqh} v(xarr.xr2c3.q)={vqh} v(xarr.xr2c3.qb)={vql}
+ v(xarr.xr2c4.q)={vql} v(xarr.xr2c4.qb)={vqh} v(xarr.xr2c5.q)={vqh} v(xarr.xr2c5.qb)={vql} v(xarr.xr2c6.q)={vql} v(xarr.xr2c6.qb)={vqh} v(xarr.xr2c7.q)={vqh} v(xarr.xr2c7.qb)={vql}
+ v(xarr.xr2c8.q)={vql} v(xarr.xr2c8.qb)={vqh} v(xarr.xr2c9.q)={vqh} v(xarr.xr2c9.qb)={vql} v(xarr.xr2c10.q)={vql} v(xarr.xr2c10.qb)={vqh} v(xarr.xr2c11.q)={vqh} v(xarr.xr2c11.qb)={vql}
+ v(xarr.xr2c12.q)={vql} v(xarr.xr2c12.qb)={vqh} v(xarr.xr2c13.q)={vqh} v(xarr.xr2c13.qb)={vql} v(xarr.xr2c14.q)={vql} v(xarr.xr2c14.qb)={vqh} v(xarr.xr2c15.q)={vqh} v(xarr.xr2c15.qb)={vql}
+ v(xarr.xr3c0.q)={vqh} v(xarr.xr3c0.qb)={vql} v(xarr.xr3c1.q)={vql} v(xarr.xr3c1.qb)={vqh} v(xarr.xr3c2.q)={vqh} v(xarr.xr3c2.qb)={vql} v(xarr.xr3c3.q)={vql} v(xarr.xr3c3.qb)={vqh}
+ v(xarr.xr3c4.q)={vqh} v(xarr.xr3c4.qb)={vql} v(xarr.xr3c5.q)={vql} v(xarr.xr3c5.qb)={vqh} v(xarr.xr3c6.q)={vqh} v(xarr.xr3c6.qb)={vql} v(xarr.xr3c7.q)={vql} v(xarr.xr3c7.qb)={vqh}
+ v(xarr.xr3c8.q)={vqh} v(xarr.xr3c8.qb)={vql} v(xarr.xr3c9.q)={vql} v(xarr.xr3c9.qb)={vqh} v(xarr.xr3c10.q)={vqh} v(xarr.xr3c10.qb)={vql} v(xarr.xr3c11.q)={vql} v(xarr.xr3c11.qb)={vqh}
+ v(xarr.xr3c12.q)={vqh} v(xarr.xr3c12.qb)={vql} v(xarr.xr3c13.q)={vql} v(xarr.xr3c13.qb)={vqh} v(xarr.xr3c14.q)={vqh} v(xarr.xr3c14.qb)={vql} v(xarr.xr3c15.q)={vql} v(xarr.xr3c15.qb)={vqh}
+ v(xarr.xr4c0.q)={vql} v(xarr.xr4c0.qb)={vqh} v(xarr.xr4c1.q)={vqh} v(xarr.xr4c1.qb)={vql} v(xarr.xr4c2.q)={vql} v(xarr.xr4c2.qb)={vqh} v(xarr.xr4c3.q)={vqh} v(xarr.xr4c3.qb)={vql}
+ v(xarr.xr4c4.q)={vql} v(xarr.xr4c4.qb)={vqh} v(xarr.xr4c5.q)={vqh} v(xarr.xr4c5.qb)={vql} v(xarr.xr4c6.q)={vql} v(xarr.xr4c6.qb)={vqh} v(xarr.xr4c7.q)={vqh} v(xarr.xr4c7.qb)={vql}
+ v(xarr.xr4c8.q)={vql} v(xarr.xr4c8.qb)={vqh} v(xarr.xr4c9.q)={vqh} v(xarr.xr4c9.qb)={vql} v(xarr.xr4c10.q)={vql} v(xarr.xr4c10.qb)={vqh} v(xarr.xr4c11.q)={vqh} v(xarr.xr4c11.qb)={vql}
+ v(xarr.xr4c12.q)={vql} v(xarr.xr4c12.qb)={vqh} v(xarr.xr4c13.q)={vqh} v(xarr.xr4c13.qb)={vql} v(xarr.xr4c14.q)={vql} v(xarr.xr4c14.qb)={vqh} v(xarr.xr4c15.q)={vqh} v(xarr.xr4c15.qb)={vql}
+ v(xarr.xr5c0.q)={vqh} v(xarr.xr5c0.qb)={vql} v(xarr.xr5c1.q)={vql} v(xarr.xr5c1.qb)={vqh} v(xarr.xr5c2.q)={vqh} v(xarr.xr5c2.qb)={vql} v(xarr.xr5c3.q)={vql} v(xarr.xr5c3.qb)={vqh}
+ v(xarr.xr5c4.q)={vqh} v(xarr.xr5c4.qb)={vql} v(xarr.xr5c5.q)={vql} v(xarr.xr5c5.qb)={vqh} v(xarr.xr5c6.q)={vqh} v(xarr.xr5c6.qb)={vql} v(xarr.xr5c7.q)={vql} v(xarr.xr5c7.qb)={vqh}
+ v(xarr.xr5c8.q)={vqh} v(xarr.xr5c8.qb)={vql} v(xarr.xr5c9.q)={vql} v(xarr.xr5c9.qb)={vqh} v(xarr.xr5c10.q)={vqh} v(xarr.xr5c10.qb)={vql} v(xarr.xr5c11.q)={vql} v(xarr.xr5c11.qb)={vqh}
+ v(xarr.xr5c12.q)={vqh} v(xarr.xr5c12.qb)={vql} v(xarr.xr5c13.q)={vql} v(xarr.xr5c13.qb)={vqh} v(xarr.xr5c14.q)={vqh} v(xarr.xr5c14.qb)={vql} v(xarr.xr5c15.q)={vql} v(xarr.xr5c15.qb)={vqh}
+ v(xarr.xr6c0.q)={vql} v(xarr.xr6c0.qb)={vqh} v(xarr.xr6c1.q)={vqh} v(xarr.xr6c1.qb)={vql} v(xarr.xr6c2.q)={vql} v(xarr.xr6c2.qb)={vqh} v(xarr.xr6c3.q)={vqh} v(xarr.xr6c3.qb)={vql}
+ v(xarr.xr6c4.q)={vql} v(xarr.xr6c4.qb)={vqh} v(xarr.xr6c5.q)={vqh} v(xarr.xr6c5.qb)={vql} v(xarr.xr6c6.q)={vql} v(xarr.xr6c6.qb)={vqh} v(xarr.xr6c7.q)={vqh} v(xarr.xr6c7.qb)={vql}
+ v(xarr.xr6c8.q)={vql} v(xarr.xr6c8.qb)={vqh} v(xarr.xr6c9.q)={vqh} v(xarr.xr6c9.qb)={vql} v(xarr.xr6c10.q)={vql} v(xarr.xr6c10.qb)={vqh} v(xarr.xr6c11.q)={vqh} v(xarr.xr6c11.qb)={vql}
+ v(xarr.xr6c12.q)={vql} v(xarr.xr6c12.qb)={vqh} v(xarr.xr6c13.q)={vqh} v(xarr.xr6c13.qb)={vql} v(xarr.xr6c14.q)={vql} v(xarr.xr6c14.qb)={vqh} v(xarr.xr6c15.q)={vqh} v(xarr.xr6c15.qb)={vql}
+ v(xarr.xr7c0.q)={vqh} v(xarr.xr7c0.qb)={vql} v(xarr.xr7c1.q)={vql} v(xarr.xr7c1.qb)={vqh} v(xarr.xr7c2.q)={vqh} v(xarr.xr7c2.qb)={vql} v(xarr.xr7c3.q)={vql} v(xarr.xr7c3.qb)={vqh}
+ v(xarr.xr7c4.q)={vqh} v(xarr.xr7c4.qb)={vql} v(xarr.xr7c5.q)={vql} v(xarr.xr7c5.qb)={vqh} v(xarr.xr7c6.q)={vqh} v(xarr.xr7c6.qb)={vql} v(xarr.xr7c7.q)={vql} v(xarr.xr7c7.qb)={vqh}
+ v(xarr.xr7c8.q)={vqh} v(xarr.xr7c8.qb)={vql} v(xarr.xr7c9.q)={vql} v(xarr.xr7c9.qb)={vqh} v(xarr.xr7c10.q)={vqh} v(xarr.xr7c10.qb)={vql} v(xarr.xr7c11.q)={vql} v(xarr.xr7c11.qb)={vqh}
+ v(xarr.xr7c12.q)={vqh} v(xarr.xr7c12.qb)={vql} v(xarr.xr7c13.q)={vql} v(xarr.xr7c13.qb)={vqh} v(xarr.xr7c14.q)={vqh} v(xarr.xr7c14.qb)={vql} v(xarr.xr7c15.q)={vql} v(xarr.xr7c15.qb)={vqh}
+ v(xarr.xr8c0.q)={vql} v(xarr.xr8c0.qb)={vqh} v(xarr.xr8c1.q)={vqh} v(xarr.xr8c1.qb)={vql} v(xarr.xr8c2.q)={vql} v(xarr.xr8c2.qb)={vqh} v(xarr.xr8c3.q)={vqh} v(xarr.xr8c3.qb)={vql}
+ v(xarr.xr8c4.q)={vql} v(xarr.xr8c4.qb)={vqh} v(xarr.xr8c5.q)={vqh} v(xarr.xr8c5.qb)={vql} v(xarr.xr8c6.q)={vql} v(xarr.xr8c6.qb)={vqh} v(xarr.xr8c7.q)={vqh} v(xarr.xr8c7.qb)={vql}
+ v(xarr.xr8c8.q)={vql} v(xarr.xr8c8.qb)={vqh} v(xarr.xr8c9.q)={vqh} v(xarr.xr8c9.qb)={vql} v(xarr.xr8c10.q)={vql} v(xarr.xr8c10.qb)={vqh} v(xarr.xr8c11.q)={vqh} v(xarr.xr8c11.qb)={vql}
+ v(xarr.xr8c12.q)={vql} v(xarr.xr8c12.qb)={vqh} v(xarr.xr8c13.q)={vqh} v(xarr.xr8c13.qb)={vql} v(xarr.xr8c14.q)={vql} v(xarr.xr8c14.qb)={vqh} v(xarr.xr8c15.q)={vqh} v(xarr.xr8c15.qb)={vql}
+ v(xarr.xr9c0.q)={vqh} v(xarr.xr9c0.qb)={vql} v(xarr.xr9c1.q)={vql} v(xarr.xr9c1.qb)={vqh} v(xarr.xr9c2.q)={vqh} v(xarr.xr9c2.qb)={vql} v(xarr.xr9c3.q)={vql} v(xarr.xr9c3.qb)={vqh}
+ v(xarr.xr9c4.q)={vqh} v(xarr.xr9c4.qb)={vql} v(xarr.xr9c5.q)={vql} v(xarr.xr9c5.qb)={vqh} v(xarr.xr9c6.q)={vqh} v(xarr.xr9c6.qb)={vql} v(xarr.xr9c7.q)={vql} v(xarr.xr9c7.qb)={vqh}
+ v(xarr.xr9c8.q)={vqh} v(xarr.xr9c8.qb)={vql} v(xarr.xr9c9.q)={vql} v(xarr.xr9c9.qb)={vqh} v(xarr.xr9c10.q)={vqh} v(xarr.xr9c10.qb)={vql} v(xarr.xr9c11.q)={vql} v(xarr.xr9c11.qb)={vqh}
+ v(xarr.xr9c12.q)={vqh} v(xarr.xr9c12.qb)={vql} v(xarr.xr9c13.q)={vql} v(xarr.xr9c13.qb)={vqh} v(xarr.xr9c14.q)={vqh} v(xarr.xr9c14.qb)={vql} v(xarr.xr9c15.q)={vql} v(xarr.xr9c15.qb)={vqh}
+ v(xarr.xr10c0.q)={vql} v(xarr.xr10c0.qb)={vqh} v(xarr.xr10c1.q)={vqh} v(xarr.xr10c1.qb)={vql} v(xarr.xr10c2.q)={vql} v(xarr.xr10c2.qb)={vqh} v(xarr.xr10c3.q)={vqh} v(xarr.xr10c3.qb)={vql}
+ v(xarr.xr10c4.q)={vql} v(xarr.xr10c4.qb)={vqh} v(xarr.xr10c5.q)={vqh} v(xarr.xr10c5.qb)={vql} v(xarr.xr10c6.q)={vql} v(xarr.xr10c6.qb)={vqh} v(xarr.xr10c7.q)={vqh} v(xarr.xr10c7.qb)={vql}
+ v(xarr.xr10c8.q)={vql} v(xarr.xr10c8.qb)={vqh} v(xarr.xr10c9.q)={vqh} v(xarr.xr10c9.qb)={vql} v(xarr.xr10c10.q)={vql} v(xarr.xr10c10.qb)={vqh} v(xarr.xr10c11.q)={vqh} v(xarr.xr10c11.qb)={vql}
+ v(xarr.xr10c12.q)={vql} v(xarr.xr10c12.qb)={vqh} v(xarr.xr10c13.q)={vqh} v(xarr.xr10c13.qb)={vql} v(xarr.xr10c14.q)={vql} v(xarr.xr10c14.qb)={vqh} v(xarr.xr10c15.q)={vqh} v(xarr.xr10c15.qb)={vql}
+ v(xarr.xr11c0.q)={vqh} v(xarr.xr11c0.qb)={vql} v(xarr.xr11c1.q)={vql} v(xarr.xr11c1.qb)={vqh} v(xarr.xr11c2.q)={vqh} v(xarr.xr11c2.qb)={vql} v(xarr.xr11c3.q)={vql} v(xarr.xr11c3.qb)={vqh}
+ v(xarr.xr11c4.q)={vqh} v(xarr.xr11c4.qb)={vql} v(xarr.xr11c5.q)={vql} v(xarr.xr11c5.qb)={vqh} v(xarr.xr11c6.q)={vqh} v(xarr.xr11c6.qb)={vql} v(xarr.xr11c7.q)={vql} v(xarr.xr11c7.qb)={vqh}
+ v(xarr.xr11c8.q)={vqh} v(xarr.xr11c8.qb)={vql} v(xarr.xr11c9.q)={vql} v(xarr.xr11c9.qb)={vqh} v(xarr.xr11c10.q)={vqh} v(xarr.xr11c10.qb)={vql} v(xarr.xr11c11.q)={vql} v(xarr.xr11c11.qb)={vqh}
+ v(xarr.xr11c12.q)={vqh} v(xarr.xr11c12.qb)={vql} v(xarr.xr11c13.q)={vql} v(xarr.xr11c13.qb)={vqh} v(xarr.xr11c14.q)={vqh} v(xarr.xr11c14.qb)={vql} v(xarr.xr11c15.q)={vql} v(xarr.xr11c15.qb)={vqh}
+ v(xarr.xr12c0.q)={vql} v(xarr.xr12c0.qb)={vqh} v(xarr.xr12c1.q)={vqh} v(xarr.xr12c1.qb)={vql} v(xarr.xr12c2.q)={vql} v(xarr.xr12c2.qb)={vqh} v(xarr.xr12c3.q)={vqh} v(xarr.xr12c3.qb)={vql}
+ v(xarr.xr12c4.q)={vql} v(xarr.xr12c4.qb)={vqh} v(xarr.xr12c5.q)={vqh} v(xarr.xr12c5.qb)={vql} v(xarr.xr12c6.q)={vql} v(xarr.xr12c6.qb)={vqh} v(xarr.xr12c7.q)={vqh} v(xarr.xr12c7.qb)={vql}
+ v(xarr.xr12c8.q)={vql} v(xarr.xr12c8.qb)={vqh} v(xarr.xr12c9.q)={vqh} v(xarr.xr12c9.qb)={vql} v(xarr.xr12c10.q)={vql} v(xarr.xr12c10.qb)={vqh} v(xarr.xr12c11.q)={vqh} v(xarr.xr12c11.qb)={vql}
+ v(xarr.xr12c12.q)={vql} v(xarr.xr12c12.qb)={vqh} v(xarr.xr12c13.q)={vqh} v(xarr.xr12c13.qb)={vql} v(xarr.xr12c14.q)={vql} v(xarr.xr12c14.qb)={vqh} v(xarr.xr12c15.q)={vqh} v(xarr.xr12c15.qb)={vql}
+ v(xarr.xr13c0.q)={vqh} v(xarr.xr13c0.qb)={vql} v(xarr.xr13c1.q)={vql} v(xarr.xr13c1.qb)={vqh} v(xarr.xr13c2.q)={vqh} v(xarr.xr13c2.qb)={vql} v(xarr.xr13c3.q)={vql} v(xarr.xr13c3.qb)={vqh}
+ v(xarr.xr13c4.q)={vqh} v(xarr.xr13c4.qb)={vql} v(xarr.xr13c5.q)={vql} v(xarr.xr13c5.qb)={vqh} v(xarr.xr13c6.q)={vqh} v(xarr.xr13c6.qb)={vql} v(xarr.xr13c7.q)={vql} v(xarr.xr13c7.qb)={vqh}
+ v(xarr.xr13c8.q)={vqh} v(xarr.xr13c8.qb)={vql} v(xarr.xr13c9.q)={vql} v(xarr.xr13c9.qb)={vqh} v(xarr.xr13c10.q)={vqh} v(xarr.xr13c10.qb)={vql} v(xarr.xr13c11.q)={vql} v(xarr.xr13c11.qb)={vqh}
+ v(xarr.xr13c12.q)={vqh} v(xarr.xr13c12.qb)={vql} v(xarr.xr13c13.q)={vql} v(xarr.xr13c13.qb)={vqh} v(xarr.xr13c14.q)={vqh} v(xarr.xr13c14.qb)={vql} v(xarr.xr13c15.q)={vql} v(xarr.xr13c15.qb)={vqh}
+ v(xarr.xr14c0.q)={vql} v(xarr.xr14c0.qb)={vqh} v(xarr.xr14c1.q)={vqh} v(xarr.xr14c1.qb)={vql} v(xarr.xr14c2.q)={vql} v(xarr.xr14c2.qb)={vqh} v(xarr.xr14c3.q)={vqh} v(xarr.xr14c3.qb)={vql}
+ v(xarr.xr14c4.q)={vql} v(xarr.xr14c4.qb)={vqh} v(xarr.xr14c5.q)={vqh} v(xarr.xr14c5.qb)={vql} v(xarr.xr14c6.q)={vql} v(xarr.xr14c6.qb)={vqh} v(xarr.xr14c7.q)={vqh} v(xarr.xr14c7.qb)={vql}
+ v(xarr.xr14c8.q)={vql} v(xarr.xr14c8.qb)={vqh} v(xarr.xr14c9.q)={vqh} v(xarr.xr14c9.qb)={vql} v(xarr.xr14c10.q)={vql} v(xarr.xr14c10.qb)={vqh} v(xarr.xr14c11.q)={vqh} v(xarr.xr14c11.qb)={vql}
+ v(xarr.xr14c12.q)={vql} v(xarr.xr14c12.qb)={vqh} v(xarr.xr14c13.q)={vqh} v(xarr.xr14c13.qb)={vql} v(xarr.xr14c14.q)={vql} v(xarr.xr14c14.qb)={vqh} v(xarr.xr14c15.q)={vqh} v(xarr.xr14c15.qb)={vql}
+ v(xarr.xr15c0.q)={vqh} v(xarr.xr15c0.qb)={vql} v(xarr.xr15c1.q)={vql} v(xarr.xr15c1.qb)={vqh} v(xarr.xr15c2.q)={vqh} v(xarr.xr15c2.qb)={vql} v(xarr.xr15c3.q)={vql} v(xarr.xr15c3.qb)={vqh}
+ v(xarr.xr15c4.q)={vqh} v(xarr.xr15c4.qb)={vql} v(xarr.xr15c5.q)={vql} v(xarr.xr15c5.qb)={vqh} v(xarr.xr15c6.q)={vqh} v(xarr.xr15c6.qb)={vql} v(xarr.xr15c7.q)={vql} v(xarr.xr15c7.qb)={vqh}
+ v(xarr.xr15c8.q)={vqh} v(xarr.xr15c8.qb)={vql} v(xarr.xr15c9.q)={vql} v(xarr.xr15c9.qb)={vqh} v(xarr.xr15c10.q)={vqh} v(xarr.xr15c10.qb)={vql} v(xarr.xr15c11.q)={vql} v(xarr.xr15c11.qb)={vqh}
+ v(xarr.xr15c12.q)={vqh} v(xarr.xr15c12.qb)={vql} v(xarr.xr15c13.q)={vql} v(xarr.xr15c13.qb)={vqh} v(xarr.xr15c14.q)={vqh} v(xarr.xr15c14.qb)={vql} v(xarr.xr15c15.q)={vql} v(xarr.xr15c15.qb)={vqh}
+ v(xarr.xdt0.q)={vql} v(xarr.xdt0.qb)={vqh} v(xarr.xdt1.q)={vql} v(xarr.xdt1.qb)={vqh} v(xarr.xdt2.q)={vql} v(xarr.xdt2.qb)={vqh} v(xarr.xdt3.q)={vql} v(xarr.xdt3.qb)={vqh}
+ v(xarr.xdt4.q)={vql} v(xarr.xdt4.qb)={vqh} v(xarr.xdt5.q)={vql} v(xarr.xdt5.qb)={vqh} v(xarr.xdt6.q)={vql} v(xarr.xdt6.qb)={vqh} v(xarr.xdt7.q)={vql} v(xarr.xdt7.qb)={vqh}
+ v(xarr.xdt8.q)={vql} v(xarr.xdt8.qb)={vqh} v(xarr.xdt9.q)={vql} v(xarr.xdt9.qb)={vqh} v(xarr.xdt10.q)={vql} v(xarr.xdt10.qb)={vqh} v(xarr.xdt11.q)={vql} v(xarr.xdt11.qb)={vqh}
+ v(xarr.xdt12.q)={vql} v(xarr.xdt12.qb)={vqh} v(xarr.xdt13.q)={vql} v(xarr.xdt13.qb)={vqh} v(xarr.xdt14.q)={vql} v(xarr.xdt14.qb)={vqh} v(xarr.xdt15.q)={vql} v(xarr.xdt15.qb)={vqh}
+ v(xarr.xdb0.q)={vqh} v(xarr.xdb0.qb)={vql} v(xarr.xdb1.q)={vqh} v(xarr.xdb1.qb)={vql} v(xarr.xdb2.q)={vqh} v(xarr.xdb2.qb)={vql} v(xarr.xdb3.q)={vqh} v(xarr.xdb3.qb)={vql}
+ v(xarr.xdb4.q)={vqh} v(xarr.xdb4.qb)={vql} v(xarr.xdb5.q)={vqh} v(xarr.xdb5.qb)={vql} v(xarr.xdb6.q)={vqh} v(xarr.xdb6.qb)={vql} v(xarr.xdb7.q)={vqh} v(xarr.xdb7.qb)={vql}
+ v(xarr.xdb8.q)={vqh} v(xarr.xdb8.qb)={vql} v(xarr.xdb9.q)={vqh} v(xarr.xdb9.qb)={vql} v(xarr.xdb10.q)={vqh} v(xarr.xdb10.qb)={vql} v(xarr.xdb11.q)={vqh} v(xarr.xdb11.qb)={vql}
+ v(xarr.xdb12.q)={vqh} v(xarr.xdb12.qb)={vql} v(xarr.xdb13.q)={vqh} v(xarr.xdb13.qb)={vql} v(xarr.xdb14.q)={vqh} v(xarr.xdb14.qb)={vql} v(xarr.xdb15.q)={vqh} v(xarr.xdb15.qb)={vql}
+ v(xarr.xdl0.q)={vql} v(xarr.xdl0.qb)={vqh} v(xarr.xdl1.q)={vql} v(xarr.xdl1.qb)={vqh} v(xarr.xdl2.q)={vql} v(xarr.xdl2.qb)={vqh} v(xarr.xdl3.q)={vql} v(xarr.xdl3.qb)={vqh}
+ v(xarr.xdl4.q)={vql} v(xarr.xdl4.qb)={vqh} v(xarr.xdl5.q)={vql} v(xarr.xdl5.qb)={vqh} v(xarr.xdl6.q)={vql} v(xarr.xdl6.qb)={vqh} v(xarr.xdl7.q)={vql} v(xarr.xdl7.qb)={vqh}
+ v(xarr.xdl8.q)={vql} v(xarr.xdl8.qb)={vqh} v(xarr.xdl9.q)={vql} v(xarr.xdl9.qb)={vqh} v(xarr.xdl10.q)={vql} v(xarr.xdl10.qb)={vqh} v(xarr.xdl11.q)={vql} v(xarr.xdl11.qb)={vqh}
+ v(xarr.xdl12.q)={vql} v(xarr.xdl12.qb)={vqh} v(xarr.xdl13.q)={vql} v(xarr.xdl13.qb)={vqh} v(xarr.xdl14.q)={vql} v(xarr.xdl14.qb)={vqh} v(xarr.xdl15.q)={vql} v(xarr.xdl15.qb)={vqh}
+ v(xarr.xdl16.q)={vql} v(xarr.xdl16.qb)={vqh} v(xarr.xdl17.q)={vql} v(xarr.xdl17.qb)={vqh} v(xarr.xdr0.q)={vqh} v(xarr.xdr0.qb)={vql} v(xarr.xdr1.q)={vqh} v(xarr.xdr1.qb)={vql}
+ v(xarr.xdr2.q)={vqh} v(xarr.xdr2.qb)={vql} v(xarr.xdr3.q)={vqh} v(xarr.xdr3.qb)={vql} v(xarr.xdr4.q)={vqh} v(xarr.xdr4.qb)={vql} v(xarr.xdr5.q)={vqh} v(xarr.xdr5.qb)={vql}
+ v(xarr.xdr6.q)={vqh} v(xarr.xdr6.qb)={vql} v(xarr.xdr7.q)={vqh} v(xarr.xdr7.qb)={vql} v(xarr.xdr8.q)={vqh} v(xarr.xdr8.qb)={vql} v(xarr.xdr9.q)={vqh} v(xarr.xdr9.qb)={vql}
+ v(xarr.xdr10.q)={vqh} v(xarr.xdr10.qb)={vql} v(xarr.xdr11.q)={vqh} v(xarr.xdr11.qb)={vql} v(xarr.xdr12.q)={vqh} v(xarr.xdr12.qb)={vql} v(xarr.xdr13.q)={vqh} v(xarr.xdr13.qb)={vql}
+ v(xarr.xdr14.q)={vqh} v(xarr.xdr14.qb)={vql} v(xarr.xdr15.q)={vqh} v(xarr.xdr15.qb)={vql} v(xarr.xdr16.q)={vqh} v(xarr.xdr16.qb)={vql} v(xarr.xdr17.q)={vqh} v(xarr.xdr17.qb)={vql}

vvdd  vdd  0 {vdd}
vvddh vddh 0 {vdd}

* PWR_EN: 1 kohm, 2 ns edge; vpeop lifts it for the .op (0 V in the transients)
vpe   pe0 0 pwl 0 0 {ton} 0 {ton+2n} {vdd}
vpeop pe pe0 dc 0
rpe   pe pwr_en 1k
vrs   rs 0 {rsel*vdd}
rrs   rs rsel_in 1k
cok   pwr_ok 0 10f

xhdr vddh vdda pwr_en rsel_in pwr_ok vdd 0 header

* array as during the ramp: precharge on, word lines low through their drivers
vpch pch_b 0 0
rwl0 wl0 0 500
rwl1 wl1 0 500
rwl2 wl2 0 500
rwl3 wl3 0 500
rwl4 wl4 0 500
rwl5 wl5 0 500
rwl6 wl6 0 500
rwl7 wl7 0 500
rwl8 wl8 0 500
rwl9 wl9 0 500
rwl10 wl10 0 500
rwl11 wl11 0 500
rwl12 wl12 0 500
rwl13 wl13 0 500
rwl14 wl14 0 500
rwl15 wl15 0 500
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pch_b vdda_arr 0 puf_array
* ammeter: the array's own current, apart from the switch's, in the .op
vamm vdda vdda_arr 0

* level imposition for the .op: 1 Tohm (open) in the transients, 1 mohm in the .op
vima vas 0 dc 0
lima vas val 1e6
rima val vdda 1e12
vimg vgs 0 dc 0
limg vgs vgl 1e6
rimg vgl xhdr.g 1e12

* Tian probe across xrz (M -> MZ): itv is the series voltage injection, iti the current one
itv xhdr.m xhdr.mz dc 0 ac 0
iti 0 xhdr.mz dc 0 ac 0


.control
set num_threads=1
* values carried from one analysis (plot) to the next as shell variables
set fail = 0
save v(vdda) v(vddh) v(xhdr.g) i(vvddh) v(pwr_ok) v(xhdr.ramp) i(vima) i(vamm) v(xhdr.m) v(xhdr.mz)

* ---- cell offsets
* This bench runs without mismatch, and a symmetric cell then has no reason to leave its
* metastable point: it stays there through the ramp, draws crowbar current from VDDA and
* slows the solver. The offsets stand in for mismatch so that the header sees decided cells.
* Each cell and dummy gets 60 mV (about two sigma_b) more threshold on one pull-up, on top
* of the corner's own delvto: the left one on cells with r + c even, the right one elsewhere.
* 20 mV was too little: with 20 ns steps the implicit integration damps a cell's growth away
* from its metastable point, and some runs kept every cell there through PWR_OK.
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set side = xpr
    let odd = $r + $c - 2*floor(($r + $c)/2)
    if odd eq 0
      set side = xpl
    end
    let dv = @m.xarr.xr{$r}c{$c}.{$side}.msky130_fd_pr__pfet_01v8[delvto] - 0.06
    alter @m.xarr.xr{$r}c{$c}.{$side}.msky130_fd_pr__pfet_01v8[delvto] = $&dv
  end
  let dv = @m.xarr.xdt{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.xarr.xdt{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] = $&dv
  let dv = @m.xarr.xdb{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.xarr.xdb{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] = $&dv
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let dv = @m.xarr.xdl{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.xarr.xdl{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] = $&dv
  let dv = @m.xarr.xdr{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.xarr.xdr{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] = $&dv
end
let dvcheck = @m.xarr.xr0c0.xpl.msky130_fd_pr__pfet_01v8[delvto]
echo "cell (0, 0) left pull-up delvto: $&dvcheck"

* cell list, and their storage nodes saved
set cells = ( )
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set cells = ( $cells xr{$r}c{$c} )
  end
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set cells = ( $cells xdt{$c} xdb{$c} )
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  set cells = ( $cells xdl{$r} xdr{$r} )
end
set ncell = 324
foreach n $cells
  save v(xarr.{$n}.q) v(xarr.{$n}.qb)
end

tran 0.2n $&tstop1c 0 $&tmaxc
let vdd_v = v(vddh)[0]
echo "vddh = $&vdd_v"

* ---- 1. mid-ramp levels from the ramp transient
let tmid = -1
let t40 = -1
let t60 = -1
meas tran tmid when v(vdda)=$&vdd_v*0.5 rise=1
meas tran t40 when v(vdda)=$&vdd_v*0.4 rise=1
meas tran t60 when v(vdda)=$&vdd_v*0.6 rise=1
if tmid < 0 | t40 < 0 | t60 < 0
  echo "Error: VDDA did not pass 40 to 60 % in the first transient"
  set fail = 1
  let tmid = 1u
  let t40 = 0.9u
  let t60 = 1.1u
end
* PWR_OK read at 60 %, not found by a crossing: at ss slow it sets only after this
* transient ends, and a crossing measure that finds nothing voids the run
let pok60 = 0
meas tran pok60 find v(pwr_ok) at=$&t60
if pok60 > vdd_v*0.5
  echo "Error: PWR_OK set before mid-ramp"
  set fail = 1
end

* gate and VDDA levels, and the cell states below, all at the first time point past
* mid-ramp: a solved point, so that the .op sees one instant of the transient. Levels
* interpolated between steps of 20 ns can be a few mV off, and the switch is in
* subthreshold, where 6 mV on the gate is 25 % of its current.
let kmid = mean(time lt tmid)*length(time)
let vgmid = v(xhdr.g)[kmid]
let vamid = v(vdda)[kmid]
let tmid = time[kmid]

* cell states: Q - QB, and the mean levels of the higher and the lower storage node, which
* the .op's nodesets take
let dqtr = vector($ncell)*0
let qsum = vector($ncell)*0
let k = 0
foreach n $cells
  let dqtr[k] = v(xarr.{$n}.q)[kmid] - v(xarr.{$n}.qb)[kmid]
  let qsum[k] = v(xarr.{$n}.q)[kmid] + v(xarr.{$n}.qb)[kmid]
  let k = k + 1
end
let vqh = mean(qsum + abs(dqtr))/2
let vql = mean(qsum - abs(dqtr))/2
echo "cell_high_v = $&vqh"
echo "cell_low_v = $&vql"
let tran_cells_undecided = mean(abs(dqtr) lt 0.5*vamid)*$ncell
echo "tran_cells_undecided = $&tran_cells_undecided"
set tplot = $curplot
set vqh_s = "$&vqh"
set vql_s = "$&vql"

* slope over +-50 ns about mid-ramp
let ts1 = tmid - 50n
let ts2 = tmid + 50n
let vs1 = 0
let vs2 = 0
meas tran vs1 find v(vdda) at=$&ts1
meas tran vs2 find v(vdda) at=$&ts2
let slope = (vs2 - vs1)/100n
if slope <= 0
  echo "Error: no positive slope at mid-ramp"
  set fail = 1
  let slope = 1
end
let slope_v_per_us = slope*1e-6
echo "slope_v_per_us = $&slope_v_per_us"
* charge from VDDH over 40 to 60 % (less the detector bias, taken from the .op below)
let q4060 = 0
meas tran q4060 integ i(vvddh) from=$&t40 to=$&t60
let dt4060 = t60 - t40
let dv4060 = vdd_v*0.2
set tmid_s = "$&tmid"
set slope_s = "$&slope"
set q_s = "$&q4060"
set dt_s = "$&dt4060"
set dv_s = "$&dv4060"
set vdd_s = "$&vdd_v"

* ---- 2. operating point with the mid-ramp levels imposed (sink in place, PWR_EN high)
* The reset that loads the cell levels into the nodesets also clears the offsets. The .op
* does not need them: the nodesets put each cell on the side that the offsets chose.
set vamid_s = "$&vamid"
set vgmid_s = "$&vgmid"
alterparam vqh = $vqh_s
alterparam vql = $vql_s
reset
alter rima = 1e-3
alter rimg = 1e-3
alter vima dc = $vamid_s
alter vimg dc = $vgmid_s
alter vpeop dc = $&vdd_v
alter itv dc = 1u
op
let vdd_v = $vdd_s
let ramp_op = v(xhdr.ramp)
if ramp_op < vdd_v*0.5
  echo "Error: the .op is not in the ramp state (RAMP low)"
  set fail = 1
end
* switch current: into the imposing source plus what the array draws; the rest of the
* VDDH current is the detector bias
let iop = i(vima) + i(vamm)
let iarr_op_ua = i(vamm)*1e6
echo "iarr_op_ua = $&iarr_op_ua"
let idet = -i(vvddh) - iop
let iop_ua = iop*1e6
let idet_ua = idet*1e6
echo "iop_ua = $&iop_ua"
echo "idet_ua = $&idet_ua"
* (C_L + C_M) from the transient: switch charge over 40 to 60 % per volt
let ctot = (-$q_s - idet*$dt_s) / $dv_s
let ctot_pf = ctot*1e12
echo "ctot_pf = $&ctot_pf"
let iexp = ctot*$slope_s
let iexp_ua = iexp*1e6
echo "iexp_ua = $&iexp_ua"
let op_current_ratio = iop/iexp
echo "op_current_ratio = $&op_current_ratio"
if op_current_ratio < 0.8 | op_current_ratio > 1.2
  echo "Error: .op switch current is not (C_L + C_M) dV/dt within 20 %"
  set fail = 1
end
* every cell as the transient has it at mid-ramp, within 10 % of VDDH
let dqop = vector($ncell)*0
let k = 0
foreach n $cells
  let dqop[k] = v(xarr.{$n}.q) - v(xarr.{$n}.qb)
  let k = k + 1
end
let dqtr = {$tplot}.dqtr
if length(dqtr) ne $ncell
  echo "Error: the transient's cell states are missing"
  set fail = 1
  let dqtr = dqop + vdd_v
end
let dqdev = abs(dqop - dqtr)
let op_cells_unlike = mean(dqdev gt 0.1*vdd_v)*$ncell
let op_cell_dev_mv = vecmax(dqdev)*1000
echo "op_cells_unlike = $&op_cells_unlike"
echo "op_cell_dev_mv = $&op_cell_dev_mv"
if op_cells_unlike > 0
  echo "Error: the .op holds cells unlike the transient at mid-ramp"
  set fail = 1
end

* switch intrinsic gain: with the array's cells decided, the switch's own output
* conductance is the main load on VDDA below the loop's first pole
let gm_sw = @m.xhdr.xsw.msky130_fd_pr__pfet_01v8[gm]
let gds_sw = @m.xhdr.xsw.msky130_fd_pr__pfet_01v8[gds]
let switch_gm_gds = gm_sw/gds_sw
echo "switch_gm_gds = $&switch_gm_gds"

* R_z, as the 1 uA test current sees it (it returns through xrz: M has no other DC path)
let rz = (v(xhdr.mz) - v(xhdr.m))/1u
let rz_kohm = rz*1e-3
echo "rz_kohm = $&rz_kohm"
if rz < 1k | rz > 100k
  echo "Error: R_z read back out of range"
  set fail = 1
  let rz = 6k
end
set rz_s = "$&rz"
let rzinv = 1/rz

* ---- 3. Tian probe, two AC runs
alter itv acmag = $&rzinv
alter iti acmag = 0
ac dec 20 1k 1g
* run 1: vt = 1 V
let rz = $rz_s
let v1 = v(xhdr.mz)
let ip1 = -((v(xhdr.m) - v(xhdr.mz))/rz + 1/rz)
alter itv acmag = 0
alter iti acmag = 1
ac dec 20 1k 1g
* run 2: it = 1 A
let rz = $rz_s
let v2 = v(xhdr.mz)
let ip2 = -((v(xhdr.m) - v(xhdr.mz))/rz)
let v1 = ac1.v1
let ip1 = ac1.ip1
let xx = 2*(ip1*v2 - v1*ip2) + v1 + ip2
let tl = -1/(1 - 1/xx)
let tmag = abs(tl)
let tph = cph(tl)*180/pi
let lg1k_db = 20*log10(tmag[0])
echo "loop_gain_1khz_db = $&lg1k_db"
let fu = -1
meas ac fu when tmag=1 fall=1
if fu < 0
  echo "Error: no unity crossing of the loop gain"
  set fail = 1
  let fu = 1e6
end
let phu = 0
meas ac phu find tph at=$&fu
let pm_deg = 180 + phu
let ugf_mhz = fu*1e-6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
* gain margin: loop gain where the phase reaches -180 degrees, if it does within 1 GHz
let f180 = -1
meas ac f180 when tph=-180 fall=1
if f180 > 0
  let g180 = 0
  meas ac g180 find tmag at=$&f180
  let gm_db = -20*log10(g180)
  echo "gm_db = $&gm_db"
end

rusage time
if $fail > 0
  echo "Error: loop bench failed"
end
* print CPU time and peak memory
shell echo usage: cpu_ticks `cut -d" " -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`
.endc

.end
