* Ideal stand-ins for resistor arrays, to test the resistor bench's arithmetic
* R1 above R2
.subckt standin_over P1 N1 P2 N2 VSS
R1 P1 N1 10.2k
R2 P2 N2 9.8k
.ends
* R1 below R2
.subckt standin_under P1 N1 P2 N2 VSS
R1 P1 N1 19.6k
R2 P2 N2 20.4k
.ends
* 1.02 % above the kit's 999.87 kOhm
.subckt standin_past P1 N1 VSS
R1 P1 N1 1010.1k
.ends
* 0.98 % below the kit's 14.187 kOhm
.subckt standin_inside P1 N1 VSS
R1 P1 N1 14.048k
.ends
