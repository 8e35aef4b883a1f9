# budgets of the test folders
slowdown = 4

[biquad]
ac = 10
"fault zbnc_off: ac" = 10
