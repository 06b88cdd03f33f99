* cell_offsets: control lines of the benches without mismatch, 60 mV on one pull-up a cell
* These benches run without mismatch, and a symmetric cell then has no reason to leave its
* metastable point: it stays there through the ramp, draws crowbar current from VDDA and
* slows the solver. The offsets stand in for mismatch so that the header sees decided cells.
* Each cell and dummy gets 60 mV (about two sigma_b) more threshold on one pull-up, on top
* of the corner's own delvto: the left one on cells with r + c even, the right one elsewhere.
* 20 mV was too little: with 20 ns steps the implicit integration damps a cell's growth away
* from its metastable point, and some runs kept every cell there through PWR_OK.
* The array's instance path is $arr, xarr unless the deck sets it (xdut.xarr in the macro).
if $?arr eq 0
  set arr = xarr
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set side = xpr
    let odd = $r + $c - 2*floor(($r + $c)/2)
    if odd eq 0
      set side = xpl
    end
    let dv = @m.{$arr}.xr{$r}c{$c}.{$side}.msky130_fd_pr__pfet_01v8[delvto] - 0.06
    alter @m.{$arr}.xr{$r}c{$c}.{$side}.msky130_fd_pr__pfet_01v8[delvto] = $&dv
  end
  let dv = @m.{$arr}.xdt{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.{$arr}.xdt{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] = $&dv
  let dv = @m.{$arr}.xdb{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.{$arr}.xdb{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] = $&dv
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let dv = @m.{$arr}.xdl{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.{$arr}.xdl{$r}.xpl.msky130_fd_pr__pfet_01v8[delvto] = $&dv
  let dv = @m.{$arr}.xdr{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] - 0.06
  alter @m.{$arr}.xdr{$r}.xpr.msky130_fd_pr__pfet_01v8[delvto] = $&dv
end
