* Stand-in for the biquad decks' operating point check: IN, a, b and the VDD current set by parameters
.param vdd=1.2 v_in=0.6 v_a=0.6 v_b=0.6 i_dd=55u
Vdd vdd 0 {vdd}
Iload vdd 0 {i_dd}
Vin in 0 {v_in}
X1 vdd 0 standin
.subckt standin vdd vss
Va a vss {v_a}
Vb b vss {v_b}
.ends
.include POWER_UP
.control
op
.endc
.include OP_CHECK
.end
