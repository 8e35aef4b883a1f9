* Biquad X loop phase margins with LP held and open, 0, 0.5 and 2 pF at IN, at 0 and +-10 uA of DC input
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 ac 0
Vlp lp vcm dc 0 ac 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

* test currents at port B, at both sense followers' outputs and at nodes a and b
Ixb 0 x1.xb dc 0 ac 0
Ixa_s 0 x1.xconveyor.xa_s dc 0 ac 0
Ixb_s 0 x1.xconveyor.xb_s dc 0 ac 0
Inode_a 0 x1.a dc 0 ac 0
Inode_b 0 x1.b dc 0 ac 0

* We cut each X loop at its sense follower's output (xa_s, xb_s) without adding anything to the loop.
* Seven AC runs, one unit test source each, are combined by superposition so that nodes a and b sit at AC
* ground (the port's own loop, as in the sizing study), LP carries no AC current when it is open, and the
* 0.5 pF at IN is taken out again for 0 pF, and 1.5 pF added for 2 pF. Between the X port (1) and the follower output (2) the loop gain
* is then T = -z12 z21 / (z11 z22), Blackman's impedance ratio with node 2 held at AC ground.
* Limits: T is the return ratio of the follower path, so a compensation capacitor from X into the cascode
* stays closed inside it, as it does for a double injection at the follower's gate (the two agreed within
* 0.4 degree). The follower's own gate-source capacitance is counted as loop path, an error of about Cgs
* over the capacitance at X. LP is opened in AC only, so every case keeps the held operating point and the
* DC input leaves through R1. The filter's own loop through nodes a and b is left to the settle bench.

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control

set sweep = ( dec 40 100e3 5e9 )
set runs = ( xa xb xa_s xb_s a b lp )
set sources = ( iin ixb ixa_s ixb_s inode_a inode_b vlp )
set bias_names = ( "" _p10 _n10 )
set first = 1
set worst_2p = 180

foreach bias 0 10u -10u
  set bias_name = "$bias_names[1]"
  shift bias_names

  * operating point of each DC input, from a power-up with the input present, as each ac run takes it;
  * at zero input it is the checked one above
  alter @iin[dc] = $bias
  strcmp zero "$bias_name" ""
  if $zero ne 0
    op
  end
  let op_in_v = v(in)
  let op_a_v = v(x1.a)
  let op_b_v = v(x1.b)
  echo dc{$bias_name}_in_v = $&op_in_v
  echo dc{$bias_name}_a_v = $&op_a_v
  echo dc{$bias_name}_b_v = $&op_b_v

  * one unit test source a run
  set left = ( $sources )
  set sweeps = ( )
  foreach run $runs
    set source = $left[1]
    shift left
    alter @{$source}[acmag] = 1
    ac $sweep
    alter @{$source}[acmag] = 0
    let xa_{$run} = v(in)
    let xb_{$run} = v(x1.xb)
    let xa_s_{$run} = v(x1.xconveyor.xa_s)
    let xb_s_{$run} = v(x1.xconveyor.xb_s)
    let a_{$run} = v(x1.a)
    let b_{$run} = v(x1.b)
    let lp_{$run} = i(vlp)
    set sweeps = ( $sweeps $curplot )
  end

  * gather every run in the last one
  foreach run $runs
    set source_plot = $sweeps[1]
    shift sweeps
    foreach node $runs
      let {$node}_{$run} = {$source_plot}.{$node}_{$run}
    end
  end

  let open = 0
  foreach lp held open
    foreach run xa xb xa_s xb_s a b
      let scale = open*lp_{$run}/lp_lp
      foreach node xa xb xa_s xb_s a b
        let {$node}_{$run}_{$lp} = {$node}_{$run} - scale*{$node}_lp
      end
    end

    * node a, then node b, to AC ground
    foreach run xa xb xa_s xb_s b
      let scale = a_{$run}_{$lp}/a_a_{$lp}
      foreach node xa xb xa_s xb_s b
        let {$node}_{$run}_{$lp} = {$node}_{$run}_{$lp} - scale*{$node}_a_{$lp}
      end
    end
    foreach run xa xb xa_s xb_s
      let scale = b_{$run}_{$lp}/b_b_{$lp}
      foreach node xa xb xa_s xb_s
        let {$node}_{$run}_{$lp} = {$node}_{$run}_{$lp} - scale*{$node}_b_{$lp}
      end
    end

    foreach cap 0.5p 0 2p
      * the 0 pF and 2 pF cases take the difference from 0.5 pF out at IN again
      let removed = -j(2*pi*frequency)*(0.5p - $cap)
      let scale = removed/(1 + removed*xa_xa_{$lp})
      foreach run xa xb xa_s xb_s
        foreach node xa xb xa_s xb_s
          let {$node}_{$run}_z = {$node}_{$run}_{$lp} - scale*xa_{$run}_{$lp}*{$node}_xa_{$lp}
        end
      end
      set cap_name = ""
      if $cap eq 0
        set cap_name = _0p
      end
      if $cap eq 2p
        set cap_name = _2p
      end

      let loop_a = -xa_xa_s_z*xa_s_xa_z/(xa_xa_z*xa_s_xa_s_z)
      let loop_b = -xb_xb_s_z*xb_s_xb_z/(xb_xb_z*xb_s_xb_s_z)
      foreach port a b
        set case = {$port}_{$lp}{$cap_name}{$bias_name}
        let gain = mag(loop_{$port})
        let phase = cph(loop_{$port})*180/pi
        * a loop that starts from positive feedback has no margin
        let margin = 180 + phase - 360*(phase[0] gt 90)
        * A loop whose gain never reaches 1 is not closed (a latched port), which counts as -180 degrees.
        let unity_{$case}_hz = 0
        meas ac unity_{$case}_hz when gain=1 fall=last
        let unity = unity_{$case}_hz
        let found = -180
        if unity > 0
          meas ac pm_{$case}_deg find margin at=$&unity
          let found = pm_{$case}_deg
        else
          echo pm_{$case}_deg = -180
        end
        * 2 pF at IN has a row of its own
        if $cap eq 2p
          let worst_2p = $worst_2p
          if found < worst_2p
            set worst_2p = $&found
          end
        else
          if $first > 0
            set worst = $&found
            set first = 0
          end
          let worst = $worst
          if found < worst
            set worst = $&found
          end
        end
      end
    end
    let open = 1
  end
end
echo pm_deg = $worst
echo pm_2p_deg = $worst_2p

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
