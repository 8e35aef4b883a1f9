* FDCCII alpha and beta at f0: X through 10 kOhm to VCM, Z held at VCM, one Y driven at a time
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Vy1 y1 vcm 0 ac 0
Vy2 y2 vcm 0 ac 0
Vy3 y3 vcm 0 ac 0
Vy4 y4 vcm 0 ac 0
Vxa xa xal 0
Vxb xb xbl 0
Ra xal vcm 10k
Rb xbl vcm 10k
Vzap zap vcm 0
Vzan zan vcm 0
Vzbp zbp vcm 0
Vzbn zbn vcm 0
Vzbpc zbpc vcm 0
Vzanc zanc vcm 0
Vzbnc zbnc vcm 0
X1 y1 y2 y3 y4 xa xb zap zan zbp zbn zbpc zanc zbnc ibias vdd 0 fdccii
.control
* Y1 drives both ports, so this run gives every alpha
alter @vy1[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let g = v(xa)
let m = mag(g)
let p = 180/pi*cph(g)
echo beta1 = $&m
echo beta1_xa = $&m
echo beta1_xa_deg = $&p
let g = -v(xb)
let m = mag(g)
let p = 180/pi*cph(g)
echo beta1 = $&m
echo beta1_xb = $&m
echo beta1_xb_deg = $&p
let g = i(vzap)/i(vxa)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_ap = $&m
echo alpha_ap_deg = $&p
let g = -i(vzan)/i(vxa)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_an = $&m
echo alpha_an_deg = $&p
let g = -i(vzanc)/i(vxa)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_anc = $&m
echo alpha_anc_deg = $&p
let g = i(vzbp)/i(vxb)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_bp = $&m
echo alpha_bp_deg = $&p
let g = -i(vzbn)/i(vxb)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_bn = $&m
echo alpha_bn_deg = $&p
let g = i(vzbpc)/i(vxb)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_bpc = $&m
echo alpha_bpc_deg = $&p
let g = -i(vzbnc)/i(vxb)
let m = mag(g)
let p = 180/pi*cph(g)
echo alpha_bnc = $&m
echo alpha_bnc_deg = $&p
alter @vy1[acmag] = 0

alter @vy2[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let g = -v(xa)
let m = mag(g)
let p = 180/pi*cph(g)
echo beta2 = $&m
echo beta2_xa = $&m
echo beta2_xa_deg = $&p
let g = v(xb)
let m = mag(g)
let p = 180/pi*cph(g)
echo beta2 = $&m
echo beta2_xb = $&m
echo beta2_xb_deg = $&p
alter @vy2[acmag] = 0

alter @vy3[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let g = v(xa)
let m = mag(g)
let p = 180/pi*cph(g)
echo beta3 = $&m
echo beta3_deg = $&p
alter @vy3[acmag] = 0

alter @vy4[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let g = v(xb)
let m = mag(g)
let p = 180/pi*cph(g)
echo beta4 = $&m
echo beta4_deg = $&p
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
