* ramp: header power-up ramp into the array, reads after PWR_OK, turn-off and clamp
*
* The header (cells/header.spice) ramps VDDA into the 16x16 array with its dummies and
* precharge (cells/puf_array.spice). PWR_EN rises at 0.5 us; reads start at a fixed time
* past the slowest ramp of the setting (the bench checks that PWR_OK came first): PCH_B and
* WL0 pulsed at 50 MHz for 20 cycles, so one bitline of each column discharges and the
* precharge draws its charge from VDDA. PWR_EN then falls and the clamp empties VDDA.
* Figures:
*   t1090_us       VDDA 10 -> 90 % of VDDH
*   pwrok_edges    rising plus falling edges of PWR_OK while PWR_EN is high; the run fails
*                  unless it is 1
*   hold_ns        detector output DET rising to PWR_OK rising (the set filter's hold)
*   det_at_set_v   DET, and F the set filter's node, at PWR_OK rising; the run fails when
*   f_at_set_v     PWR_OK rises with SETF low or F above the Schmitt trigger's low threshold
*   schmitt_low_v  that threshold, from a copy of the Schmitt trigger with a slow input
*   slope_ratio    VDDA slope at 50 % of VDDH over I_r / C_M (near 1 while the loop controls)
*   vdda_min_mv    lowest VDDA from PWR_EN rising to PWR_OK (the dip as the ramp starts)
*   vdda_dip_mv    largest fall of VDDA below its running peak from PWR_OK to the reads
*                  (the ramp-done kick; VDDA is still at about 93 % when PWR_OK sets)
*   vdda_droop_mv  largest drop of VDDA below VDDH during the reads
*   vdda_peak_mv   VDDA peak above VDDH after PWR_EN falls
*   clamp_ns       PWR_EN falling to VDDA below 5 % of VDDH
*   ibias_ua       VDD current of the header at mid-ramp (bias and logic)
*   iq_ok_na       VDD plus VDDH current of header and idle array after PWR_OK, no reads;
*                  the run fails above 1 uA

.include ../cells/header.spice
.include ../cells/puf_array.spice

.param rsel=0
.param ton=0.5u
* read start: past the slowest ramp of the setting at every corner (ss slow about 10 us)
.param trd={7u + 7u*rsel}
.param toff={trd + 0.6u}
* maximum step: the set filter holds 100 ns or more at every corner, five times this
.param tmax=20n
.param tend={toff + 0.6u}
.option method=gear
.csparam tonc={ton}
.csparam trdc={trd}
.csparam toffc={toff}
.csparam tendc={tend}
.csparam tmaxc={tmax}
.csparam vddc={vdd}

* supplies: VDDH on its own source so that the array's current is seen apart
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vdd}

* logic inputs through 1 kohm with 2 ns edges (the sequencer's output stage)
vpe  pe 0 pwl 0 0 {ton} 0 {ton+2n} {vdd} {toff} {vdd} {toff+2n} 0
rpe  pe pwr_en 1k
vrs  rs 0 {rsel*vdd}
rrs  rs rsel_in 1k
cok  pwr_ok 0 10f

xhdr vddh vdda pwr_en rsel_in pwr_ok vdd 0 header

* copy of the header's Schmitt trigger: its input falls from VDD to 0 over the run (about
* 0.1 mV/ns, a few mV a step), which gives the low threshold at the corner. Its own supply
* keeps its crowbar current out of the header's.
vsin sin 0 pwl 0 {vdd} {tend} 0
vvsch vsch 0 {vdd}
xsch sin sout vsch 0 header_schmitt

* array: WL0 pulsed, other rows held low through their drivers' on-resistance. The WL
* pulse (0.2 ns edges, 0.2 ns top) is short, as the macro's self-timed WL that ends after
* SAE at a split of a few hundred mV, so that a read costs the 0.3 to 0.5 pC of the
* architecture (qread_pc prints it); a 6 ns pulse empties the bitlines (1.1 pC)
vpch pchs 0 pulse(0 {vdd} {trd} 0.3n 0.3n 8n 20n 20)
rpch pchs pch_b 200
vwl  wls 0 pulse(0 {vdd} {trd+1n} 0.2n 0.2n 0.2n 20n 20)
rwl0 wls wl0 500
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
* bitline wire load, estimated (45 um of metal at about 0.1 fF/um, plus via and spacing:
* 35 fF a line) until the array's drawn wire loads land; with the cells' drains a line is
* about 45 fF, so a read that splits it by 0.6 V costs 16 x 45 fF x 0.6 V = 0.43 pC
cbl0 bl0 0 35f
cblb0 blb0 0 35f
cbl1 bl1 0 35f
cblb1 blb1 0 35f
cbl2 bl2 0 35f
cblb2 blb2 0 35f
cbl3 bl3 0 35f
cblb3 blb3 0 35f
cbl4 bl4 0 35f
cblb4 blb4 0 35f
cbl5 bl5 0 35f
cblb5 blb5 0 35f
cbl6 bl6 0 35f
cblb6 blb6 0 35f
cbl7 bl7 0 35f
cblb7 blb7 0 35f
cbl8 bl8 0 35f
cblb8 blb8 0 35f
cbl9 bl9 0 35f
cblb9 blb9 0 35f
cbl10 bl10 0 35f
cblb10 blb10 0 35f
cbl11 bl11 0 35f
cblb11 blb11 0 35f
cbl12 bl12 0 35f
cblb12 blb12 0 35f
cbl13 bl13 0 35f
cblb13 blb13 0 35f
cbl14 bl14 0 35f
cblb14 blb14 0 35f
cbl15 bl15 0 35f
cblb15 blb15 0 35f
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pch_b vdda 0 puf_array

.control
set num_threads=1
save v(vdda) v(vddh) v(pwr_ok) v(pwr_en) v(bl0) v(blb0) i(vvdd) i(vvddh) v(xhdr.g)
save v(xhdr.det) v(xhdr.f) v(xhdr.setf) v(sin) v(sout)
save @m.xhdr.xns.msky130_fd_pr__nfet_01v8[id] @m.xhdr.xnf.msky130_fd_pr__nfet_01v8[id]
let fail = 0

* ---- cell offsets
.include cell_offsets.inc
let dvcheck = @m.xarr.xr0c0.xpl.msky130_fd_pr__pfet_01v8[delvto]
echo "cell (0, 0) left pull-up delvto: $&dvcheck"

tran 0.2n $&tendc 0 $&tmaxc
let vdd_v = v(vddh)[0]
echo "vddh = $&vdd_v"

* ---- ramp time
let t10 = -1
let t90 = -1
meas tran t10 when v(vdda)=$&vdd_v*0.1 rise=1
meas tran t90 when v(vdda)=$&vdd_v*0.9 rise=1
if t10 < 0 | t90 < 0
  echo "Error: VDDA never crossed 10 % and 90 % of VDDH"
  let fail = 1
end
let t1090_us = (t90 - t10)*1e6
echo "t1090_us = $&t1090_us"

* ---- mid-ramp slope against I_r / C_M, the sink current over the Miller capacitor
let tm = -1
meas tran tm when v(vdda)=$&vdd_v*0.5 rise=1
let ts1 = tm - 50n
let ts2 = tm + 50n
let vs1 = -1
let vs2 = -1
meas tran vs1 find v(vdda) at=$&ts1
meas tran vs2 find v(vdda) at=$&ts2
let isink = @m.xhdr.xns.msky130_fd_pr__nfet_01v8[id] + @m.xhdr.xnf.msky130_fd_pr__nfet_01v8[id]
let ir = -1
meas tran ir find isink at=$&tm
let cm = @c.xhdr.xcm.c1[capacitance]
let cm_pf = cm*1e12
let ir_ua = ir*1e6
echo "cm_pf = $&cm_pf"
echo "ir_ua = $&ir_ua"
if tm < 0 | vs1 < 0 | vs2 <= vs1 | ir <= 0 | cm <= 0
  echo "Error: no mid-ramp slope, sink current or C_M"
  let fail = 1
  let vs2 = vs1 + 1
  let ir = 1
  let cm = 1
end
let slope_ratio = ((vs2 - vs1)/100n) / (ir/cm)
echo "slope_ratio = $&slope_ratio"

* ---- PWR_OK: first rise, and edges while PWR_EN is high
let tok = -1
meas tran tok when v(pwr_ok)=$&vdd_v*0.5 rise=1
let ten = -1
let tdis = -1
meas tran ten when v(pwr_en)=$&vdd_v*0.5 rise=1
meas tran tdis when v(pwr_en)=$&vdd_v*0.5 fall=1
let tstart = -1
meas tran tstart when v(pwr_ok)=$&vdd_v*0.5 rise=1
if tok < 0 | ten < 0 | tdis < 0
  echo "Error: PWR_OK or PWR_EN edge missing"
  let fail = 1
end
let tok_us = tok*1e6
echo "tok_us = $&tok_us"
* edges: count changes of the PWR_OK logic level between PWR_EN rising and falling
let lvl = v(pwr_ok) gt vdd_v*0.5
let win = (time gt ten) * (time lt tdis)
let np = length(lvl)
let d = abs(lvl[1,np-1] - lvl[0,np-2]) * win[1,np-1]
let pwrok_edges = mean(d)*(np-1)
echo "pwrok_edges = $&pwrok_edges"
* A PWR_OK that falls again is a set undone by its own consequence.
if abs(pwrok_edges - 1) > 0.5
  echo "Error: PWR_OK changed level $&pwrok_edges times while PWR_EN was high, not once"
  let fail = 1
end

* ---- set filter: DET and F at the set, hold from DET rising
let tdet = -1
meas tran tdet when v(xhdr.det)=$&vdd_v*0.5 rise=1
if tdet < 0 | tdet > tok
  echo "Error: no DET rise before PWR_OK"
  let fail = 1
  let tdet = tok
end
let hold_ns = (tok - tdet)*1e9
echo "hold_ns = $&hold_ns"
* DET, F and SETF at the first time point with PWR_OK high: with steps of tens of ns an
* interpolated crossing may fall before the solver's own set
let kset = mean(time lt tok)*np
let detset = v(xhdr.det)[kset]
let fset = v(xhdr.f)[kset]
let setfset = v(xhdr.setf)[kset]
let det_at_set_v = detset
let f_at_set_v = fset
let setf_at_set_v = setfset
echo "det_at_set_v = $&det_at_set_v"
echo "f_at_set_v = $&f_at_set_v"
echo "setf_at_set_v = $&setf_at_set_v"

let tsch = -1
let vlow = -1
meas tran tsch when v(sout)=$&vdd_v*0.5 rise=1
if tsch lt 0
  echo "Error: the Schmitt trigger copy did not switch"
  let fail = 1
else
  meas tran vlow find v(sin) at=$&tsch
end
let schmitt_low_v = vlow
echo "schmitt_low_v = $&schmitt_low_v"

* a set with SETF low or F above the threshold is the latch flipped by a solver step. The
* 10 mV allow for the copy's threshold, read on a falling input of a few mV a step.
if setfset lt vdd_v*0.5 | fset gt vlow + 0.01
  echo "Error: PWR_OK rose while SETF was low or F was above the Schmitt threshold"
  let fail = 1
end

* reads must start after PWR_OK, at every corner
if tok > trdc - 0.3u
  echo "Error: PWR_OK came later than 0.3 us before the reads"
  let fail = 1
end

* ---- lowest VDDA from PWR_EN rising to PWR_OK (the dip at the start of the ramp)
let vmin = 1
meas tran vmin min v(vdda) from=$&ten to=$&tok
if vmin > 0.5
  echo "Error: no VDDA minimum after PWR_EN"
  let fail = 1
end
let vdda_min_mv = vmin*1000
echo "vdda_min_mv = $&vdda_min_mv"

* ---- dip after ramp-done: largest fall of VDDA below its running peak, PWR_OK to reads
let va = v(vdda)
let i0 = mean(time lt tok)*np
let i1 = mean(time lt trdc)*np
let i = i0
let rm = va[i0]
let dip = 0
while i < i1
  if va[i] > rm
    let rm = va[i]
  end
  if rm - va[i] > dip
    let dip = rm - va[i]
  end
  let i = i + 1
end
let vdda_dip_mv = dip*1000
echo "vdda_dip_mv = $&vdda_dip_mv"

* ---- droop in the reads (20 cycles from trdc), below VDDH
let vdrop = -1
let vdd_minus_a = v(vddh)-v(vdda)
let trde = trdc + 400n
meas tran vdrop max vdd_minus_a from=$&trdc to=$&trde
if vdrop < 0
  echo "Error: no droop measure in the reads"
  let fail = 1
end
let vdda_droop_mv = vdrop*1000
echo "vdda_droop_mv = $&vdda_droop_mv"
* the reads did draw charge: bitline 0 split at the first WL pulse
let blsplit = -1
let bl0split = abs(v(bl0)-v(blb0))
let trd8 = trdc + 8n
meas tran blsplit max bl0split from=$&trdc to=$&trd8
let bl_split_mv = blsplit*1000
echo "bl_split_mv = $&bl_split_mv"
let ivddh_rd = 0
meas tran ivddh_rd avg i(vvddh) from=$&trdc to=$&trde
let qread_pc = -ivddh_rd*20n*1e12
echo "qread_pc = $&qread_pc"

* ---- turn-off: VDDA peak above VDDH, and the clamp
let vpk = -1
let a_minus_vdd = v(vdda)-v(vddh)
meas tran vpk max a_minus_vdd from=$&tdis to=$&tendc
let vdda_peak_mv = vpk*1000
echo "vdda_peak_mv = $&vdda_peak_mv"
let tcl = -1
meas tran tcl when v(vdda)=$&vdd_v*0.05 fall=1 from=$&tdis
if tcl < 0
  echo "Error: the clamp did not take VDDA below 5 %"
  let fail = 1
end
let clamp_ns = (tcl - tdis)*1e9
echo "clamp_ns = $&clamp_ns"
let vend = -1
let tend1 = tendc - 2n
meas tran vend find v(vdda) at=$&tend1
let vdda_end_mv = vend*1000
echo "vdda_end_mv = $&vdda_end_mv"

* ---- currents: header bias at mid-ramp; header and idle array after PWR_OK
let ib = 0
meas tran ib avg i(vvdd) from=$&t10 to=$&t90
let ibias_ua = -ib*1e6
echo "ibias_ua = $&ibias_ua"
let iq1 = 0
let iq2 = 0
let tq1 = tok + 1.5u
let tq2 = trdc - 0.1u
meas tran iq1 avg i(vvdd) from=$&tq1 to=$&tq2
meas tran iq2 avg i(vvddh) from=$&tq1 to=$&tq2
let iq_ok_na = -(iq1+iq2)*1e9
echo "iq_ok_na = $&iq_ok_na"
* decided cells and an idle header draw nA
if iq_ok_na > 1000
  echo "Error: more than 1 uA after PWR_OK: undecided cells, or a header still switching"
  let fail = 1
end
if fail > 0
  echo "Error: ramp bench failed"
end
* for the datasheet's plot (doc/plots.py)
wrdata ramp.txt v(vdda) v(pwr_ok) v(pwr_en)
* print CPU time and peak memory
shell echo usage: cpu_ticks `cut -d" " -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`
.endc

.end
