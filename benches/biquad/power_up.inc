* Operating point of every biquad deck: a power-up, which every analysis runs for itself
.control
* Power-up: 10 us of transient from 0 V with every source on. Gear integration at a 20 ns ceiling,
* because at 50 ns some mismatch samples ended outside the rails with milliamperes in the supply, and
* trapezoidal ringing on the last step skews the branch currents by a few percent.
option method=gear
optran 0 0 0 20n 10u 0
* an ac run keeps its operating point as a plot of its own, so that the check can read it
option keepopinfo
.endc
