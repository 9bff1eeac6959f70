# Whole-modulator CPU time

A 5 us slice of the whole modulator at ss_hot took 441 CPU s with the first clock generator
(210 transistors), so the 34 us record would have taken about 50 CPU minutes a corner, twice the
25 minutes planned. ngspice's statistics on a path bench showed about 180 time points a CLK edge,
set by the clock generator's long chains of gates and delay inverters, and a load time per
iteration that grows with the device count. The clock generator was redrawn with 92 transistors and
three gate stages from CLK to each sampling edge, which brought the slice to 330 CPU s (with five
other runs on the machine). Looser tolerances (reltol 3e-3, trtol 10) cut another 40% on a path
bench but stopped the whole modulator with "timestep too small" at 6.4 us, so the bench keeps the
default tolerances. The record still takes more than 25 CPU minutes a corner, so the bench's time
limit was raised to 60 minutes.
