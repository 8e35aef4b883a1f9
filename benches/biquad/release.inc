* Nodes a and b clamped to each pair of rails through a power-up and released at 1 us, for recover and startup
* The control source carries the same level in dc and at the start of its pwl, so that every power-up sees the
* clamp as the run does. Open everywhere else in the deck.
Vclamp_a rail_a 0 0
Vclamp_b rail_b 0 0
Sclamp_a x1.a rail_a hold 0 clamp
Sclamp_b x1.b rail_b hold 0 clamp
Vhold hold 0 dc 0 pwl(0 0 1 0)
.model clamp sw vt=0.5 vh=0 ron=1 roff=1e12

.control
* flat supplies; each run starts from a clamped power-up, so its first point is not the checked operating
* point. Each figure is the larger error of a and b from 5 us to 6 us after the release, and the rails are
* named 0 and v.
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vcm[pwl] = [ 0 $half 1 $half ]
alter @ib[pwl] = [ 0 1u 1 1u ]
set sides_a = ( 0 0 v v )
set sides_b = ( 0 v 0 v )
set levels_a = ( 0 0 $supply $supply )
set levels_b = ( 0 $supply 0 $supply )
set released = 0
alter @vhold[dc] = 1
alter @vhold[pwl] = [ 0 1 1u 1 1.001u 0 ]
alter @vwindow[pulse] = [ 0 0 6u 12.5n 12.5n 12.5n 50n 20 ]
foreach level_a $levels_a
  alter vclamp_a $level_a
  alter vclamp_b $levels_b[1]
  tran 5n 7u 0 20n
  let window = time ge 6u
  let error_a = abs(v(x1.a) - $op_a_v)
  let error_b = abs(v(x1.b) - $op_b_v)
  let found = vecmax((error_a + error_b + abs(error_a - error_b))/2*window)*1e3
  echo recover_release_{$sides_a[1]}{$sides_b[1]}_mv = $&found
  shift sides_a
  shift sides_b
  shift levels_b
  if found > $released
    set released = $&found
  end
end
echo recover_release_mv = $released
alter @vhold[dc] = 0
alter @vhold[pwl] = [ 0 0 1 0 ]
.endc
