* Biquad conveyor transistors at the quiescent point and at node b's trough, for the least Vds - Vdsat (sat_margin.py)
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

* both X loops hold, or the table is of a latched state
let error_a = abs(v(in) - v(x1.b))
let error_b = abs(v(x1.xb) - v(x1.a))
let quiescent_error_mv = (error_a + error_b + abs(error_a - error_b))/2*1e3
echo quiescent_error_mv = $&quiescent_error_mv

* PMOS gate less NMOS gate of each port's output, the span a class-AB drive must cover
let gate_gap_a_mv = (v(x1.xconveyor.gp_a) - v(x1.xconveyor.gn_a))*1e3
let gate_gap_b_mv = (v(x1.xconveyor.gp_b) - v(x1.xconveyor.gn_b))*1e3
echo gate_gap_a_mv = $&gate_gap_a_mv
echo gate_gap_b_mv = $&gate_gap_b_mv

* One block per device, so that the hierarchical names are printed whole. Its vds and vgs carry the
* PMOS sign and run from the drain as wired, so a device in reverse shows a negative vds.
set altshow
show m : id vgs vds vth vdsat gm gds > operating_points.txt

* Each block's 'model = name' line would read as a figure, so the copy in the log has a colon there.
echo begin operating points
shell sed s/=/:/ operating_points.txt
echo end operating points

* Node b's trough: 10 uA drawn out of IN puts IN and b 0.1 V under VCM through R1, the THD row's trough
* at f0, held as a DC point so that every device can be read.
alter @iin[dc] = 10u
op
let trough_b_mv = (v(x1.b) - v(vcm))*1e3
echo trough_b_mv = $&trough_b_mv
show m : id vgs vds vth vdsat gm gds > operating_points_trough.txt
echo begin operating points at the trough
shell sed s/=/:/ operating_points_trough.txt
echo end operating points at the trough

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
