* Phase of a 1:1 pfet_01v8_lvt mirror at f0: diode in at 2 uA, output held at 0.5 V
Vdd vdd 0 1.2
Ibias diode 0 dc 2u ac 1
Vout out 0 0.5
XMdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4
XMout out diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4

.control
set num_threads=1
ac lin 1 1.5915e6 1.5915e6
let ratio = i(vout)
let lag = -cph(ratio)*180/pi
let gain = mag(ratio)
echo mirror_lag_deg = $&lag
echo mirror_gain = $&gain

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
