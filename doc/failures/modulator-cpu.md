# Whole-modulator CPU time and tolerances

A 5 us slice of the whole modulator at ss_hot took 441 CPU s with the first clock generator
(210 transistors), so the 34 us record would have taken about 50 CPU minutes a corner, twice the
25 minutes planned. ngspice's statistics on a path bench showed about 180 time points a CLK edge,
set by the clock generator's long chains of gates and delay inverters, and a load time per
iteration that grows with the device count. The clock generator was redrawn with 92 transistors and
three gate stages from CLK to each sampling edge, which brought the slice to 330 CPU s (with five
other runs on the machine).

Looser tolerances (reltol 3e-3, trtol 10) cut another 40% on a path bench but stopped the whole
modulator with "timestep too small" at 6.4 us. The default tolerances stopped it the same way at
13.46 us at tt, and so did itl4 = 100 at the same instant and the trapezoidal method at 4.8 us.
With reltol = 5e-4 the record went through in 1727 CPU s at tt, so the bench uses that. The record
still takes more than the 25 CPU minutes planned, and the bench's time limit is 90 minutes.
