* RC low-pass driven by a 1 kHz sine, 6 ms in 10 ns steps
V1 in 0 sin(0 1 1k)
R1 in out 1k
C1 out 0 1u
.control
set num_threads=1
set norefvalue
save out
tran 10n 6m
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
