* rails: lowest (lo) and highest (hi) level of every array cell's Q and QB and of $rails_nodes
* The deck sets rails_nodes to its own saved nodes before this and judges lo and hi after it.
let lo = 0
let hi = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach n q qb
      let x = v(xdut.xarr.xr$r[0]c$c[0].$n)
      let xl = vecmin(x)
      let xh = vecmax(x)
      if xl lt lo
        let lo = xl
      end
      if xh gt hi
        let hi = xh
      end
    end
  end
end
foreach n $rails_nodes
  let xl = vecmin(v($n))
  let xh = vecmax(v($n))
  if xl lt lo
    let lo = xl
  end
  if xh gt hi
    let hi = xh
  end
end
