* FDCCII start-up: VDD, VCM and IBIAS ramped from 0 in 10 us, every node 30 us later against the operating point
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vcm vcm 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
Ib vdd ibias dc 1u pwl(0 0 10u 1u)
Ra xa vcm 10k
Rb xb vcm 10k
X1 vcm vcm vcm vcm xa xb vcm vcm vcm vcm vcm vcm vcm ibias vdd 0 fdccii
.control
op
let op0 = v(xa)
let op1 = v(xb)
let op2 = v(ibias)
let op3 = v(x1.gn_a)
let op4 = v(x1.gn_b)
let op5 = v(x1.gp_a)
let op6 = v(x1.gp_b)
let op7 = v(x1.m_a)
let op8 = v(x1.m_b)
let op9 = v(x1.buffer_a)
let op10 = v(x1.buffer_b)
let op11 = v(x1.iq_bias)
let op12 = v(x1.cascode_bias)
let op13 = v(x1.tail_a1)
let op14 = v(x1.tail_a2)
let op15 = v(x1.tail_b1)
let op16 = v(x1.tail_b2)
let op17 = v(x1.y1_s)
let op18 = v(x1.xa_s)
let op19 = v(x1.xb_s)
let op20 = v(x1.fold_p_a)
let op21 = v(x1.fold_n_a)
let op22 = v(x1.fold_p_b)
let op23 = v(x1.fold_n_b)
let op24 = v(x1.fold_bias)
let op25 = v(x1.fg_a)
let op26 = v(x1.fm_a)
let op27 = v(x1.fg_b)
let op28 = v(x1.fm_b)
tran 20n 40u
let worst = 0
let e = abs(v(xa)[length(time)-1] - op1.op0)*1e3
if e > worst
  let worst = e
end
let e = abs(v(xb)[length(time)-1] - op1.op1)*1e3
if e > worst
  let worst = e
end
let e = abs(v(ibias)[length(time)-1] - op1.op2)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.gn_a)[length(time)-1] - op1.op3)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.gn_b)[length(time)-1] - op1.op4)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.gp_a)[length(time)-1] - op1.op5)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.gp_b)[length(time)-1] - op1.op6)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.m_a)[length(time)-1] - op1.op7)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.m_b)[length(time)-1] - op1.op8)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.buffer_a)[length(time)-1] - op1.op9)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.buffer_b)[length(time)-1] - op1.op10)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.iq_bias)[length(time)-1] - op1.op11)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.cascode_bias)[length(time)-1] - op1.op12)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.tail_a1)[length(time)-1] - op1.op13)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.tail_a2)[length(time)-1] - op1.op14)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.tail_b1)[length(time)-1] - op1.op15)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.tail_b2)[length(time)-1] - op1.op16)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.y1_s)[length(time)-1] - op1.op17)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.xa_s)[length(time)-1] - op1.op18)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.xb_s)[length(time)-1] - op1.op19)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fold_p_a)[length(time)-1] - op1.op20)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fold_n_a)[length(time)-1] - op1.op21)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fold_p_b)[length(time)-1] - op1.op22)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fold_n_b)[length(time)-1] - op1.op23)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fold_bias)[length(time)-1] - op1.op24)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fg_a)[length(time)-1] - op1.op25)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fm_a)[length(time)-1] - op1.op26)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fg_b)[length(time)-1] - op1.op27)*1e3
if e > worst
  let worst = e
end
let e = abs(v(x1.fm_b)[length(time)-1] - op1.op28)*1e3
if e > worst
  let worst = e
end
echo startup_error_mv = $&worst
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
