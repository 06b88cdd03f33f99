column: one subpuf column (16 bitcells, 2 dummies, precharge, sense_amp, write_driver) at 50 MHz
* Sequence, one 20 ns cycle each, t0 = 2 ns + 20 ns x k:
*   k=0 read row 12 (holds 1; warm-up, sets Q to a known 1)
*   k=1 read row 3  (holds 0)          k=2 read row 12 (holds 1)
*   k=3 write 1 into row 3             k=4 write 0 into row 12
*   k=5 read row 12 (now 0)            k=6 read row 3  (now 1)
* Control timing as the macro's ctrl makes it: GCLK rise at t0; PCH_B high (precharge off)
* t0+0.3 .. t0+5.2; WL t0+0.8 .. t0+4.5; reads: SAE t0+3 .. t0+5.2; writes: WEN t0+0.3 .. t0+5,
* D set up 5 ns before GCLK rises. All control comes from PWL/pulse sources with 0.1 ns
* edges through 500 ohm. Bitline wire 10 fF each side; Q loaded with 10 fF.
* Figures: errors (wrong reads, Q checked 5 ns after SAE and again just before the next
* cycle), split_mv (smallest |BL-BLB| at SAE rise), sae_to_q_ns and clk_to_q_ns (worst of
* reads k=1,2,5,6, each a Q transition), write_ns (WL rise to the cell's Q = QB crossing,
* worst of both writes), disturbed (cells of other rows whose state moved), q_start_v
* (Q after the operating point: must be a valid level), sa_current_ua (the sense
* amplifier's mean supply current over two reads at 50 MHz, Q toggling each).

.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice

.param vdd=1.8
vvdd  vdd  0 {vdd}
* array supply: fixed in this bench (the header is another block's bench)
vvdda vdda 0 {vdd}
* the sense amplifier's own supply pin, for its current share
vvsa  vsa  0 {vdd}

* ---- control sources (0.1 ns edges, 500 ohm source resistance)
vgclk gclk_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rgclk gclk_s gclk 500
vpch  pch_s  0 pulse(0 {vdd} 2.3n 0.1n 0.1n 4.8n 20n)
rpch  pch_s  pch_b 500
* SAE: reads at k = 0, 1, 2, 5, 6
vsae  sae_s  0 pwl(0 0  5n 0 5.1n {vdd} 7.2n {vdd} 7.3n 0
+                 25n 0 25.1n {vdd} 27.2n {vdd} 27.3n 0
+                 45n 0 45.1n {vdd} 47.2n {vdd} 47.3n 0
+                 105n 0 105.1n {vdd} 107.2n {vdd} 107.3n 0
+                 125n 0 125.1n {vdd} 127.2n {vdd} 127.3n 0)
rsae  sae_s  sae 500
* WL of row 3 at k = 1, 3, 6; WL of row 12 at k = 0, 2, 4, 5
vwl3  wl3_s  0 pwl(0 0  22.8n 0 22.9n {vdd} 26.5n {vdd} 26.6n 0
+                 62.8n 0 62.9n {vdd} 66.5n {vdd} 66.6n 0
+                 122.8n 0 122.9n {vdd} 126.5n {vdd} 126.6n 0)
rwl3  wl3_s  wl3 500
vwl12 wl12_s 0 pwl(0 0  2.8n 0 2.9n {vdd} 6.5n {vdd} 6.6n 0
+                 42.8n 0 42.9n {vdd} 46.5n {vdd} 46.6n 0
+                 82.8n 0 82.9n {vdd} 86.5n {vdd} 86.6n 0
+                 102.8n 0 102.9n {vdd} 106.5n {vdd} 106.6n 0)
rwl12 wl12_s wl12 500
* writes at k = 3, 4
vwen  wen_s  0 pwl(0 0  62.3n 0 62.4n {vdd} 87n {vdd} 87.1n 0)
rwen  wen_s  wen 500
* D = 1 captured at 62 ns, D = 0 at 82 ns
vd    d_s    0 pwl(0 0  57n 0 57.1n {vdd} 77n {vdd} 77.1n 0)
rd    d_s    d 500
vclr  clri   0 0

* ---- the column
* rows 0..15: only rows 3 and 12 are accessed; the others hold a mixed pattern and sit on
* the bitlines with WL at VSS, as do the two dummy cells
xc0  bl blb 0    vdda 0 bitcell
xc1  bl blb 0    vdda 0 bitcell
xc2  bl blb 0    vdda 0 bitcell
xc3  bl blb wl3  vdda 0 bitcell
xc4  bl blb 0    vdda 0 bitcell
xc5  bl blb 0    vdda 0 bitcell
xc6  bl blb 0    vdda 0 bitcell
xc7  bl blb 0    vdda 0 bitcell
xc8  bl blb 0    vdda 0 bitcell
xc9  bl blb 0    vdda 0 bitcell
xc10 bl blb 0    vdda 0 bitcell
xc11 bl blb 0    vdda 0 bitcell
xc12 bl blb wl12 vdda 0 bitcell
xc13 bl blb 0    vdda 0 bitcell
xc14 bl blb 0    vdda 0 bitcell
xc15 bl blb 0    vdda 0 bitcell
xd0  bl blb 0    vdda 0 bitcell
xd1  bl blb 0    vdda 0 bitcell
* bitline wire load, about 10 fF each side
cbl  bl  0 10f
cblb blb 0 10f
xpch bl blb pch_b vdda precharge
xsa  bl blb sae q vsa 0 sense_amp
cq   q 0 10f
xwd  d gclk wen clri bl blb vdd 0 write_driver

* ---- known start: the low node of each cell is set, the op finds the rest
* ones (Q high, QB low): rows 0 2 4 6 9 11 12 14 and dummy 1; zeros: rows 1 3 5 7 8 10 13 15, dummy 0
.ic v(xc0.qb)=0 v(xc2.qb)=0 v(xc4.qb)=0 v(xc6.qb)=0 v(xc9.qb)=0 v(xc11.qb)=0 v(xc12.qb)=0
+   v(xc14.qb)=0 v(xd1.qb)=0
.ic v(xc1.q)=0 v(xc3.q)=0 v(xc5.q)=0 v(xc7.q)=0 v(xc8.q)=0 v(xc10.q)=0 v(xc13.q)=0
+   v(xc15.q)=0 v(xd0.q)=0

.control
set num_threads=1
save i(vvsa) v(pch_b) v(wen) v(vdd) v(gclk) v(sae) v(wl3) v(wl12) v(bl) v(blb) v(q)
+ v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q)
+ v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
+ v(xc3.qb) v(xc12.qb) v(xd0.q) v(xd1.q)
tran 5p 142n
let nfail = 0
* comparisons are written gt/lt/ne: a bare > in a control line is a file redirection
let dbl = v(bl) - v(blb)
meas tran vsup find v(vdd) at=1n
let hv = vsup/2
meas tran q_start find v(q) at=0.5n
* ---- reads: t0 of each read and the value that it must return
compose rt0  values 2n 22n 42n 102n 122n
compose rexp values 1 0 1 0 1
let errors = 0
let split = 10
let saeq = 0
let clkq = 0
let i = 0
while i lt 5
  let t0 = rt0[i]
  let tw = t0 + 2.5n
  let ts = t0 + 8n
  let th = t0 + 19n
  let tsae = -1
  meas tran tsae when v(sae)=$&hv rise=1 td=$&tw
  if tsae lt 0
    let nfail = nfail + 1
  end
  let sp = 0
  meas tran sp find dbl at=$&tsae
  let spa = abs(sp)
  if spa lt split
    let split = spa
  end
  * Q 5 ns after SAE and just before the next cycle, against the expected value
  meas tran qs find v(q) at=$&ts
  meas tran qh find v(q) at=$&th
  let bs = qs gt hv
  let bh = qh gt hv
  let re = rexp[i]
  if (bs ne re) or (bh ne re)
    let errors = errors + 1
    echo "column: read at t0 = $&t0 wrong: Q = $&qs then $&qh V, expected $&re"
  end
  * timing on the reads that move Q (all but the warm-up)
  if i gt 0
    let tq = -1
    meas tran tq when v(q)=$&hv cross=1 td=$&tsae
    let tc = -1
    meas tran tc when v(gclk)=$&hv rise=1 td=$&t0
    if (tq lt 0) or (tq gt th) or (tc lt 0)
      let nfail = nfail + 1
    else
      let d1 = (tq - tsae)*1e9
      let d2 = (tq - tc)*1e9
      if d1 gt saeq
        let saeq = d1
      end
      if d2 gt clkq
        let clkq = d2
      end
    end
  end
  let i = i + 1
end
* ---- writes: row 3 to 1 at k=3 (Q rises), row 12 to 0 at k=4 (Q falls)
let wr = 0
let t3 = -1
let x3 = -1
meas tran t3 when v(wl3)=$&hv rise=1 td=62n
meas tran x3 when v(xc3.q)=v(xc3.qb) cross=1 td=62n
let t12 = -1
let x12 = -1
meas tran t12 when v(wl12)=$&hv rise=1 td=82n
meas tran x12 when v(xc12.q)=v(xc12.qb) cross=1 td=82n
if (t3 lt 0) or (x3 lt t3) or (t12 lt 0) or (x12 lt t12) or (x3 gt 70n) or (x12 gt 90n)
  let nfail = nfail + 1
  let wr = 99
else
  let w3 = (x3 - t3)*1e9
  let w12 = (x12 - t12)*1e9
  let wr = w3
  if w12 gt wr
    let wr = w12
  end
end
* ---- final state of every cell: rows 3 and 12 flipped, all others as they started
compose fexp values 1 0 1 1 1 0 1 0 0 1 0 1 0 0 1 0
let disturbed = 0
let k = 0
foreach node xc0.q xc1.q xc2.q xc3.q xc4.q xc5.q xc6.q xc7.q xc8.q xc9.q xc10.q xc11.q xc12.q xc13.q xc14.q xc15.q
  let fq = -1
  meas tran fq find v($node) at=141n
  let fb = fq gt hv
  let fe = fexp[k]
  if fb ne fe
    let disturbed = disturbed + 1
    echo "column: node $node ends at $&fq V, expected $&fe"
  end
  let k = k + 1
end
meas tran fd0 find v(xd0.q) at=141n
meas tran fd1 find v(xd1.q) at=141n
if (fd0 gt hv) or (fd1 lt hv)
  let disturbed = disturbed + 1
end
* a missing measurement counts as wrong reads, so that the run cannot pass on old values
if nfail gt 0
  echo "column: $&nfail measurements missing"
  let errors = errors + 100
end
* sense-amplifier supply current over two read cycles (k=1, 2: Q falls, then rises)
meas tran isa avg i(vvsa) from=22n to=62n
let sa_ua = -isa*1e6
let split_mv = split*1000
echo "errors = $&errors"
echo "split_mv = $&split_mv"
echo "sae_to_q_ns = $&saeq"
echo "clk_to_q_ns = $&clkq"
echo "write_ns = $&wr"
echo "disturbed = $&disturbed"
echo "q_start_v = $&q_start"
echo "sa_current_ua = $&sa_ua"
* for the datasheet's plot (doc/plots.py)
wrdata col.txt v(gclk) v(wl3) v(wl12) v(pch_b) v(sae) v(bl) v(blb) v(q) v(xc3.q) v(xc12.q) v(wen)
* print CPU time and peak memory
shell echo usage: cpu_ticks `cut -d" " -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`
.endc
.end
