* Biquad BP and HP tap output impedance at 100 kHz, LP held and IN loaded only by its 0.5 pF
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Vlp lp vcm 0
Vbp bp vcm 0 ac 0
Vhp hp vcm 0 ac 0
X1 in lp bp hp vcm ibias vdd 0 biquad
* filter nodes start at VCM
.nodeset v(x1.a)={vdd/2} v(x1.b)={vdd/2} v(x1.xb)={vdd/2} v(in)={vdd/2}

.control
set num_threads=1

* BP tap
alter @vbp[acmag] = 1
ac lin 1 100k 100k
let zout_bp_mohm = 1/mag(i(vbp))/1e6
echo zout_bp_mohm = $&zout_bp_mohm
alter @vbp[acmag] = 0

* HP tap
alter @vhp[acmag] = 1
ac lin 1 100k 100k
let zout_hp_mohm = 1/mag(i(vhp))/1e6
echo zout_hp_mohm = $&zout_hp_mohm
.endc
.end
