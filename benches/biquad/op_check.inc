* Operating point check of every biquad deck, run on the plot of its first operating point
.control
let op_rail = v(vdd) + 50m
let op_in_v = v(in)
let op_a_v = v(x1.a)
let op_b_v = v(x1.b)
let op_idd_ua = -i(vdd)*1e6
echo op_in_v = $&op_in_v
echo op_a_v = $&op_a_v
echo op_b_v = $&op_b_v
echo op_idd_ua = $&op_idd_ua

* IN, a and b within 50 mV of the rails, and a VDD current between 0 and 1 mA
let op_inside = (op_in_v ge -50m) & (op_in_v le op_rail) & (op_a_v ge -50m) & (op_a_v le op_rail)
let op_physical = op_inside & (op_b_v ge -50m) & (op_b_v le op_rail) & (op_idd_ua gt 0) & (op_idd_ua lt 1000)
echo op_physical = $&op_physical
* Each analysis starts a new plot, so the verdict and the voltages travel as variables. A transient
* starts from a power-up of its own, and the decks hold its first point to these voltages.
set op_physical = $&op_physical
set op_in_v = $&op_in_v
set op_a_v = $&op_a_v
set op_b_v = $&op_b_v
.endc
