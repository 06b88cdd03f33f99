* powerup: the array powered up through the header at typical, one sample, and its ID
*
* The header ramps the array at RSEL from PWR_EN; wordlines are held at VSS and the precharge
* is on (PCH_B = 0), as in the macro while idle. benches/powerup_post.py reads each cell's
* V(Q) - V(QB) at the end of the run and prints ones_pct and the 256-bit ID. dq00_mv is cell
* (0,0)'s node difference when VDDA first reaches 0.6 V (it moves with mismatch).

.include ../cells/header.spice
.include ../cells/puf_array.spice
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.param rsel=0
* stop: past the slowest ramp to 90 percent at either setting, typical process
.param tstop={rsel > 0.5 ? 14u : 6u}
.csparam tstop={tstop}
.csparam tsamp={tstop - 10n}
.csparam vdd_ref={vdd}

vvdd vdd 0 {vdd}
vpenu penu 0 pwl(0 0 200n 0 200.2n 1)
bpen pen_s 0 v = v(vdd) * v(penu)
rpen pen_s pwr_en 100
brs rsel_s 0 v = v(vdd) * {rsel}
rrs rsel_s rsel 100
xhdr vdd vdda pwr_en rsel pwr_ok vdd 0 header
cok pwr_ok 0 10f
vpch pch_b 0 0
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pch_b vdda 0 puf_array

* KLU: 2.5 times faster than Sparse 1.3 on the macro's matrix (the kit's body-resistor nodes)
.options klu

.control
set num_threads=1
save v(vdda) v(pwr_ok)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarr.xr$r[0]c$c[0].q) v(xarr.xr$r[0]c$c[0].qb)
  end
end
* 2 ns step cap, as the step bench checks it at 27 and 85 C: with 20 ns, one step at 94 % of
* VDDA pulled it down by 165 mV and flipped decided cells (half the cells differ in sample 1)
tran 2n $&tstop 0 2n
rusage time
rusage tranpoints
meas tran tmid when v(vdda)=0.6 rise=1
let d00 = v(xarr.xr0c0.q) - v(xarr.xr0c0.qb)
meas tran dq00 find d00 at=$&tmid
let dq00_mv = dq00 * 1000
echo "dq00_mv = $&dq00_mv"
meas tran vaend find v(vdda) at=$&tsamp
echo "powerup: vdda $&vaend"
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dcell = v(xarr.xr$r[0]c$c[0].q) - v(xarr.xr$r[0]c$c[0].qb)
    meas tran dcv find dcell at=$&tsamp
    echo "powerup: cell $r $c $&dcv"
  end
end
* for the datasheet's plot (doc/plots.py)
wrdata pu.txt v(vdda) v(pwr_ok) v(xarr.xr0c0.q) v(xarr.xr0c0.qb) v(xarr.xr0c1.q) v(xarr.xr0c1.qb)
* print CPU time and peak memory
shell echo usage: cpu_ticks `cut -d" " -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`
.endc
