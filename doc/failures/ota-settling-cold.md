# OTA: slow settling tail at ss_cold

The first circuit settled in 41.7 ns at ss_cold against the 45 ns row, with a tail time constant of 6.5 to 7 ns where the differential loop's crossover implies about 2.5 ns (the design review, R21). Dumps of ota_step at ss_cold showed where it comes from. The 1 V step slews the rising output on XM7's 12.6 uA while the falling side follows the Miller integrator three times faster, so the output common mode first dips by about 90 mV and then overshoots by about 75 mV (the rising output reached 0.94 V at VDD = 1.08 V). The common-mode loop brings it back with its own 7 ns time constant, and the differential error follows that tail. Neither a lower nulling resistor, a decoupled cascode gate nor a lower VCM moved it. A larger common-mode tail made it worse (8 uA gave 42.2 ns in ota_step), and so did a larger or smaller main tail (46 ns at 12 uA and at 8 uA).

The repaired OTA keeps the 4 uA common-mode tail, and its cascoded sinks now run in saturation, which raises the DC gain from 59.7 to 67.6 dB at tt. ota_step at ss_cold went from 40.7 to 38.8 ns (36.2 ns before the cascode bias got its own branch). In the settle bench, which now includes the x = 0 case with charge through the DAC, ss_cold reads 38.2 ns against 41.6 ns before. A nulling resistor of 9.5 um instead of 8 um would add 2 degrees of sampling-phase margin but brought ss_cold back to 41.8 ns, so the margin came from larger dummy input capacitors instead (see ota-sampling-margin.md).
