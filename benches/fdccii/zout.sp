* FDCCII output impedance of each Z output at 100 kHz, the others held at VCM
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Ra xa vcm 10k
Rb xb vcm 10k
Cin xa 0 0.5p
Vzap zap vcm 0 ac 0
Vzan zan vcm 0 ac 0
Vzbp zbp vcm 0 ac 0
Vzbn zbn vcm 0 ac 0
Vzbpc zbpc vcm 0 ac 0
Vzanc zanc vcm 0 ac 0
Vzbnc zbnc vcm 0 ac 0
X1 vcm vcm vcm vcm xa xb zap zan zbp zbn zbpc zanc zbnc ibias vdd 0 fdccii
.control
alter @vzap[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzap))/1e6
echo zout_zap_mohm = $&z
alter @vzap[acmag] = 0

alter @vzan[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzan))/1e6
echo zout_zan_mohm = $&z
alter @vzan[acmag] = 0

alter @vzbp[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzbp))/1e6
echo zout_zbp_mohm = $&z
alter @vzbp[acmag] = 0

alter @vzbn[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzbn))/1e6
echo zout_zbn_mohm = $&z
alter @vzbn[acmag] = 0

alter @vzbpc[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzbpc))/1e6
echo zout_zbpc_mohm = $&z
alter @vzbpc[acmag] = 0

alter @vzanc[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzanc))/1e6
echo zout_zanc_mohm = $&z
alter @vzanc[acmag] = 0

alter @vzbnc[acmag] = 1
ac lin 1 100k 100k
let z = 1/mag(i(vzbnc))/1e6
echo zout_zbnc_mohm = $&z
alter @vzbnc[acmag] = 0
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
