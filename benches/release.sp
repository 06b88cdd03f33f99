release: the bitline hold lets go with VDDA at VSS, two columns holding opposite data
* Figures: release_split_mv (largest |BL - BLB| of either column over the 32 ns from the
* precharge's turn-on and the hold's fall), release_skew_mv (largest difference between the two
* columns' BL), bl_start_mv (BL of column a while held, which must be at VSS).

.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/write_driver.spice

vvdd  vdd  0 {vdd}
vvdda vdda 0 0

* ---- control as ctrl makes it at the PWR_EN rise: the precharge turns on at 10 ns and the
* hold falls 0.3 ns later; the clock runs and the latches follow opposite data
vpch  pch_s 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rpch  pch_s pch_b 500
vhold hold_s 0 pwl(0 {vdd} 10.3n {vdd} 10.5n 0)
rhold hold_s hold 500
vgclk gclk_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rgclk gclk_s gclk 500
vwen  wen 0 0
vda   da 0 0
vdb   db 0 {vdd}

* ---- one column: 16 cells, 2 dummies, 10 fF of wire a side
.subckt column BL BLB VDDA
xc0  BL BLB 0 VDDA 0 bitcell
xc1  BL BLB 0 VDDA 0 bitcell
xc2  BL BLB 0 VDDA 0 bitcell
xc3  BL BLB 0 VDDA 0 bitcell
xc4  BL BLB 0 VDDA 0 bitcell
xc5  BL BLB 0 VDDA 0 bitcell
xc6  BL BLB 0 VDDA 0 bitcell
xc7  BL BLB 0 VDDA 0 bitcell
xc8  BL BLB 0 VDDA 0 bitcell
xc9  BL BLB 0 VDDA 0 bitcell
xc10 BL BLB 0 VDDA 0 bitcell
xc11 BL BLB 0 VDDA 0 bitcell
xc12 BL BLB 0 VDDA 0 bitcell
xc13 BL BLB 0 VDDA 0 bitcell
xc14 BL BLB 0 VDDA 0 bitcell
xc15 BL BLB 0 VDDA 0 bitcell
xd0  BL BLB 0 VDDA 0 bitcell
xd1  BL BLB 0 VDDA 0 bitcell
cbl  BL  0 10f
cblb BLB 0 10f
.ends column

* ---- two columns: a holds D = 0, b holds D = 1
xwa  da gclk wen hold bla blba vdd 0 write_driver
xwb  db gclk wen hold blb blbb vdd 0 write_driver
xpa  bla blba pch_b vdda precharge
xpb  blb blbb pch_b vdda precharge
xca  bla blba vdda column
xcb  blb blbb vdda column

.control
set num_threads=1
save v(bla) v(blba) v(blb) v(blbb) v(hold)
tran 5p 42n 0 20p
let fail = 0

* ---- held level
meas tran bl_start find v(bla) at=9n
let bl_start_mv = bl_start*1000
echo "bl_start_mv = $&bl_start_mv"
if abs(bl_start) gt 1e-3
  echo "Error: the hold does not keep BL at VSS"
  let fail = 1
end

* ---- split and skew after the release
let splita = abs(v(bla) - v(blba))
let splitb = abs(v(blb) - v(blbb))
let skew = abs(v(bla) - v(blb))
meas tran sa max splita from=10n to=42n
meas tran sb max splitb from=10n to=42n
meas tran sk max skew from=10n to=42n
let release_split_mv = 1000*sa
if sb gt sa
  let release_split_mv = 1000*sb
end
let release_skew_mv = 1000*sk
echo "release_split_mv = $&release_split_mv"
echo "release_skew_mv = $&release_skew_mv"

if fail gt 0
  echo "Error: release bench failed"
end
* print CPU time and peak memory
shell echo usage: cpu_ticks `cut -d" " -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`
.endc

.end
