* Biquad BP and HP tap output impedance at 100 kHz, LP held and IN loaded only by its 0.5 pF
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Vlp lp vcm 0
Vbp bp vcm 0 ac 0
Vhp hp vcm 0 ac 0
X1 in lp bp hp vcm ibias vdd 0 biquad

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control

* BP tap
alter @vbp[acmag] = 1
ac lin 1 100k 100k
setplot op1
.endc
.include $ROOT/benches/biquad/op_check.inc
.control
setplot ac1
let zout_bp_mohm = 1/mag(i(vbp))/1e6
echo zout_bp_mohm = $&zout_bp_mohm
alter @vbp[acmag] = 0

* HP tap
alter @vhp[acmag] = 1
ac lin 1 100k 100k
let zout_hp_mohm = 1/mag(i(vhp))/1e6
echo zout_hp_mohm = $&zout_hp_mohm

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
