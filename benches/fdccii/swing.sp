* FDCCII one port at the peak: +-14.1 uA forced into XA and XB, Y at VCM, Z held at VCM
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Ixa 0 xa dc 0
Ixb 0 xb dc 0
Ra xa vcm 10k
Rb xb vcm 10k
Vzap zap vcm 0
Vzan zan vcm 0
Vzbp zbp vcm 0
Vzbn zbn vcm 0
Vzbpc zbpc vcm 0
Vzanc zanc vcm 0
Vzbnc zbnc vcm 0
X1 vcm vcm vcm vcm xa xb zap zan zbp zbn zbpc zanc zbnc ibias vdd 0 fdccii
.control
* quiescent
op
let q = v(xa)
set xa0 = $&q
let q = v(xb)
set xb0 = $&q
let q = i(vzap)
set zap0 = $&q
let q = i(vzan)
set zan0 = $&q
let q = i(vzanc)
set zanc0 = $&q
let q = i(vzbp)
set zbp0 = $&q
let q = i(vzbn)
set zbn0 = $&q
let q = i(vzbnc)
set zbnc0 = $&q
let q = i(vzbpc)
set zbpc0 = $&q
* sink: 14.1 uA into each X; then source
foreach peak 14.1e-6 -14.1e-6
  alter @ixa[dc] = $peak
  alter @ixb[dc] = $peak
  op
  let ix = $peak
  let ixa = ix - (v(xa) - $xa0)/10e3
  let ixb = ix - (v(xb) - $xb0)/10e3
  * each Z copy's change against the X current it copies, as gain - 1 in percent; a + output sinks
  * what X sinks, so its source current i(vz) runs against ix
  let e_zap = (-(i(vzap) - $zap0)/ixa - 1)*100
  let e_zan = ((i(vzan) - $zan0)/ixa - 1)*100
  let e_zanc = ((i(vzanc) - $zanc0)/ixa - 1)*100
  let e_zbp = (-(i(vzbp) - $zbp0)/ixb - 1)*100
  let e_zbn = ((i(vzbn) - $zbn0)/ixb - 1)*100
  let e_zbnc = ((i(vzbnc) - $zbnc0)/ixb - 1)*100
  let e_zbpc = (-(i(vzbpc) - $zbpc0)/ixb - 1)*100
  let folds = vector(4)
  let folds[0] = abs(e_zan)
  let folds[1] = abs(e_zanc)
  let folds[2] = abs(e_zbn)
  let folds[3] = abs(e_zbnc)
  let fold = vecmax(folds)
  * ZBPC is a third drain of port B's output devices, so it counts with the + copies
  let pluses = vector(3)
  let pluses[0] = abs(e_zap)
  let pluses[1] = abs(e_zbp)
  let pluses[2] = abs(e_zbpc)
  let plus = vecmax(pluses)
  let xerrs = vector(2)
  let xerrs[0] = abs(v(xa) - $xa0)*1e3
  let xerrs[1] = abs(v(xb) - $xb0)*1e3
  let xerr = vecmax(xerrs)
  let gn = v(x1.gn_a)
  let gp = v(x1.gp_a)
  if $peak > 0
    echo sink_fold_error_pct = $&fold
    echo sink_plus_error_pct = $&plus
    echo sink_x_error_mv = $&xerr
    echo sink_nmos_gate_v = $&gn
  else
    echo source_fold_error_pct = $&fold
    echo source_plus_error_pct = $&plus
    echo source_x_error_mv = $&xerr
    echo source_pmos_gate_v = $&gp
  end
end
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
