# OTA: slow transfer settling in the first cut

With 110 fF Miller capacitors the differential loop crossed over near 28 MHz with 87 degrees of margin in the transfer phase, and the 1 V differential step (s to -s) took 37.7 ns to reach 0.1% at tt. Cutting the Miller capacitors to 90 fF and raising the nulling resistor to about 20 kohm moved the crossover to 35 MHz with 66 degrees left in the sampling phase, and the step now settles in 29 ns at tt and 39 ns at ss_hot. A second slow tail came from the bench's own bottom-plate transmission gates (0.13 um NMOS) at ss_cold (46.6 ns), and it went away with the path's 0.35 um gates, as the switch cells already use.
