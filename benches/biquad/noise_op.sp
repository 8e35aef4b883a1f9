* Biquad quiescent gm and drain current of the devices behind the noise at f0, for noise_estimate.py
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin in 0 dc 0
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control

* Each group is summed over its fingers, which share gate, source and drain. The finger numbers follow
* the generated primitives, so a group that changes shape in the generator must change here too. A finger
* that is gone leaves an ngspice error in the log, which noise_estimate.py refuses.
set n = msky130_fd_pr__nfet_01v8_lvt
set p = msky130_fd_pr__pfet_01v8_lvt
set native = msky130_fd_pr__nfet_03v3_nvt

* port A pairs (Y1, XA) and (Y3, Y2), and the XA side alone
let gm = 0
let id = 0
foreach finger 1 2 3 4 5 6 7 8
  let gm = gm + @m.x1.xconveyor.x18.xm{$finger}.{$n}[gm] + @m.x1.xconveyor.x19.xm{$finger}.{$n}[gm]
  let id = id + @m.x1.xconveyor.x18.xm{$finger}.{$n}[id] + @m.x1.xconveyor.x19.xm{$finger}.{$n}[id]
end
let pair_a_gm = gm
let pair_a_id = id
let gm = 0
let id = 0
foreach finger 3 4 5 6
  let gm = gm + @m.x1.xconveyor.x18.xm{$finger}.{$n}[gm]
  let id = id + @m.x1.xconveyor.x18.xm{$finger}.{$n}[id]
end
let feedback_a_gm = gm
let feedback_a_id = id

* port B pairs (Y2, XB) and (Y4, Y1), and the XB side alone
let gm = 0
let id = 0
foreach finger 1 2 3 4 5 6 7 8
  let gm = gm + @m.x1.xconveyor.x33.xm{$finger}.{$n}[gm] + @m.x1.xconveyor.x34.xm{$finger}.{$n}[gm]
  let id = id + @m.x1.xconveyor.x33.xm{$finger}.{$n}[id] + @m.x1.xconveyor.x34.xm{$finger}.{$n}[id]
end
let pair_b_gm = gm
let pair_b_id = id
let gm = 0
let id = 0
foreach finger 3 4 5 6
  let gm = gm + @m.x1.xconveyor.x33.xm{$finger}.{$n}[gm]
  let id = id + @m.x1.xconveyor.x33.xm{$finger}.{$n}[id]
end
let feedback_b_gm = gm
let feedback_b_id = id

* fold sources into fm_A and fg_A, then fm_B and fg_B
let gm = 0
let id = 0
foreach finger 1 2 11 12 19 20 33 34 41 42 51 52 3 4 13 14 21 22 31 32 39 40 49 50
  let gm = gm + @m.x1.xconveyor.x3.xm{$finger}.{$p}[gm]
  let id = id + @m.x1.xconveyor.x3.xm{$finger}.{$p}[id]
end
let fold_a_gm = gm
let fold_a_id = abs(id)
let gm = 0
let id = 0
foreach finger 5 6 15 16 23 24 29 30 37 38 47 48 7 8 17 18 25 26 27 28 35 36 45 46
  let gm = gm + @m.x1.xconveyor.x3.xm{$finger}.{$p}[gm]
  let id = id + @m.x1.xconveyor.x3.xm{$finger}.{$p}[id]
end
let fold_b_gm = gm
let fold_b_id = abs(id)

* fold loads, both sides of each port's NMOS mirror
let gm = 0
let id = 0
foreach finger 1 2 3 4 5 6 7 8
  let gm = gm + @m.x1.xconveyor.x22.xm{$finger}.{$n}[gm]
  let id = id + @m.x1.xconveyor.x22.xm{$finger}.{$n}[id]
end
let load_a_gm = gm
let load_a_id = id
let gm = 0
let id = 0
foreach finger 1 2 3 4 5 6 7 8
  let gm = gm + @m.x1.xconveyor.x37.xm{$finger}.{$n}[gm]
  let id = id + @m.x1.xconveyor.x37.xm{$finger}.{$n}[id]
end
let load_b_gm = gm
let load_b_id = id

* The fold node fg splits a current between its cascode and the conductance of the fold source and the
* pairs' drains, which the loads' noise, entering below the cascode, does not see.
let cascode_a_gm = 0
let cascode_a_gmbs = 0
let cascode_a_gds = 0
let cascode_b_gm = 0
let cascode_b_gmbs = 0
let cascode_b_gds = 0
foreach finger 1 2
  let cascode_a_gm = cascode_a_gm + @m.x1.xconveyor.x21.xm{$finger}.{$p}[gm]
  let cascode_a_gmbs = cascode_a_gmbs + @m.x1.xconveyor.x21.xm{$finger}.{$p}[gmbs]
  let cascode_a_gds = cascode_a_gds + @m.x1.xconveyor.x21.xm{$finger}.{$p}[gds]
  let cascode_b_gm = cascode_b_gm + @m.x1.xconveyor.x36.xm{$finger}.{$p}[gm]
  let cascode_b_gmbs = cascode_b_gmbs + @m.x1.xconveyor.x36.xm{$finger}.{$p}[gmbs]
  let cascode_b_gds = cascode_b_gds + @m.x1.xconveyor.x36.xm{$finger}.{$p}[gds]
end
let fold_node_a_gds = 0
let fold_node_b_gds = 0
foreach finger 3 4 13 14 21 22 31 32 39 40 49 50
  let fold_node_a_gds = fold_node_a_gds + @m.x1.xconveyor.x3.xm{$finger}.{$p}[gds]
end
foreach finger 7 8 17 18 25 26 27 28 35 36 45 46
  let fold_node_b_gds = fold_node_b_gds + @m.x1.xconveyor.x3.xm{$finger}.{$p}[gds]
end
foreach finger 1 2 7 8
  let fold_node_a_gds = fold_node_a_gds + @m.x1.xconveyor.x18.xm{$finger}.{$n}[gds]
  let fold_node_a_gds = fold_node_a_gds + @m.x1.xconveyor.x19.xm{$finger}.{$n}[gds]
  let fold_node_b_gds = fold_node_b_gds + @m.x1.xconveyor.x33.xm{$finger}.{$n}[gds]
  let fold_node_b_gds = fold_node_b_gds + @m.x1.xconveyor.x34.xm{$finger}.{$n}[gds]
end

echo pair_a_gm = $&pair_a_gm
echo pair_a_id = $&pair_a_id
echo feedback_a_gm = $&feedback_a_gm
echo feedback_a_id = $&feedback_a_id
echo fold_a_gm = $&fold_a_gm
echo fold_a_id = $&fold_a_id
echo load_a_gm = $&load_a_gm
echo load_a_id = $&load_a_id
echo pair_b_gm = $&pair_b_gm
echo pair_b_id = $&pair_b_id
echo feedback_b_gm = $&feedback_b_gm
echo feedback_b_id = $&feedback_b_id
echo fold_b_gm = $&fold_b_gm
echo fold_b_id = $&fold_b_id
echo load_b_gm = $&load_b_gm
echo load_b_id = $&load_b_id
echo cascode_a_gm = $&cascode_a_gm
echo cascode_a_gmbs = $&cascode_a_gmbs
echo cascode_a_gds = $&cascode_a_gds
echo fold_node_a_gds = $&fold_node_a_gds
echo cascode_b_gm = $&cascode_b_gm
echo cascode_b_gmbs = $&cascode_b_gmbs
echo cascode_b_gds = $&cascode_b_gds
echo fold_node_b_gds = $&fold_node_b_gds

* input followers: the native device and its four-finger sink
set cells = ( x8 x9 x10 x11 x12 x13 )
let k = 0
foreach pin y1 y2 y3 y4 xa xb
  let k = k + 1
  set cell = $cells[$&k]
  let follower_gm = @m.x1.xconveyor.{$cell}.xm4.{$native}[gm]
  let follower_gmbs = @m.x1.xconveyor.{$cell}.xm4.{$native}[gmbs]
  let follower_gds = @m.x1.xconveyor.{$cell}.xm4.{$native}[gds]
  let follower_id = @m.x1.xconveyor.{$cell}.xm4.{$native}[id]
  let sink_gm = 0
  let sink_gds = 0
  foreach finger 0 1 2 3
    let sink_gm = sink_gm + @m.x1.xconveyor.{$cell}.xm{$finger}.{$n}[gm]
    let sink_gds = sink_gds + @m.x1.xconveyor.{$cell}.xm{$finger}.{$n}[gds]
  end
  echo follower_{$pin}_gm = $&follower_gm
  echo follower_{$pin}_gmbs = $&follower_gmbs
  echo follower_{$pin}_gds = $&follower_gds
  echo follower_{$pin}_id = $&follower_id
  echo sink_{$pin}_gm = $&sink_gm
  echo sink_{$pin}_gds = $&sink_gds
end

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
