* FDCCII X port impedance at f0: X loaded by 10 kOhm to VCM (XA also by 0.5 pF), both taken out of the reading
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Ra xa vcm 10k
Rb xb vcm 10k
Cin xa 0 0.5p
Ixa 0 xa dc 0 ac 0
Ixb 0 xb dc 0 ac 0
X1 vcm vcm vcm vcm xa xb vcm vcm vcm vcm vcm vcm vcm ibias vdd 0 fdccii
.control
alter @ixa[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let z = 1/(1/v(xa) - 1/10e3 - j(2*pi*1.5915e6*0.5e-12))
let zmag = mag(z)
let zre = real(z)
let lx = imag(z)/(2*pi*1.5915e6)*1e6
echo zx_a_ohm = $&zmag
echo zx_a_real_ohm = $&zre
echo lx_a_uh = $&lx
alter @ixa[acmag] = 0

alter @ixb[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let z = 1/(1/v(xb) - 1/10e3 - j(2*pi*1.5915e6*0))
let zmag = mag(z)
let zre = real(z)
let lx = imag(z)/(2*pi*1.5915e6)*1e6
echo zx_b_ohm = $&zmag
echo zx_b_real_ohm = $&zre
echo lx_b_uh = $&lx
alter @ixb[acmag] = 0
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
