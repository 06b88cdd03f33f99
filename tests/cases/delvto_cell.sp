* delvto_cell: one bitcell at sf with its mismatch draw, powered up three times by a 2 us ramp.
* Used by tests/test_delvto.py (R2 of the plan's review): the device's own delvto read back and
* written back unchanged reproduces the untrimmed power-up; 2 mV more threshold magnitude on the
* Q-side pull-up (a more negative delvto) lowers V(Q) - V(QB) early in the ramp; writing the
* step alone, without the device's own delvto, changes the cell by the corner shift.
.lib PDKLIB sf_mm
.include ../../cells/bitcell.spice
.option seed=11
vdda vdda 0 pwl(0 0 2u 1.8)
x1 vdda vdda 0 vdda 0 bitcell
.control
set num_threads=1
let base = @m.x1.xpl.msky130_fd_pr__pfet_01v8[delvto]
echo "cell: base $&base"
tran 2n 2.5u
let dd = v(x1.q) - v(x1.qb)
meas tran d0 find dd at=0.7u
set d0v = "$&d0"
meas tran e0 find dd at=2.4u
set e0v = "$&e0"
alter @m.x1.xpl.msky130_fd_pr__pfet_01v8[delvto] = $&base
tran 2n 2.5u
let dd = v(x1.q) - v(x1.qb)
meas tran d1 find dd at=0.7u
set d1v = "$&d1"
meas tran e1 find dd at=2.4u
set e1v = "$&e1"
let weaker = base - 0.002
alter @m.x1.xpl.msky130_fd_pr__pfet_01v8[delvto] = $&weaker
tran 2n 2.5u
let dd = v(x1.q) - v(x1.qb)
meas tran d2 find dd at=0.7u
set d2v = "$&d2"
alter @m.x1.xpl.msky130_fd_pr__pfet_01v8[delvto] = -0.002
tran 2n 2.5u
let dd = v(x1.q) - v(x1.qb)
meas tran d3 find dd at=0.7u
set d3v = "$&d3"
echo "cell: early $d0v $d1v $d2v $d3v"
echo "cell: settled $e0v $e1v"
.endc
.end
