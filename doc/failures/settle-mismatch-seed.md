# Settling margin under mismatch at ss_cold

The settling row allows 45 ns, and we hold the transfer at ss_cold to 40.5 ns over 8 fixed mismatch seeds (row settling_mismatch) so that 10% is left. Seven seeds settle in 37.9 to 39.4 ns, but seed 7 takes longer in the case where the state swaps between +0.48 and -0.48 V with the DAC still.

| Attempt | Nominal ss_cold | Seeds 1 to 8 | Seed 7, swap case |
|---|---|---|---|
| OTA before the phase-margin resize | 39.4 ns | 39.0 to 40.5 ns (seed 1 stopped at the reset release) | 40.48 ns |
| Resized OTA (8/0.45 um output device, 7 um nulling resistor, 25 um dummies) | 38.3 ns | 37.9 to 40.7 ns | 40.72 ns |
| Same with a 6 um nulling resistor (not kept) | 35.9 ns | 35.4 to 41.3 ns | 41.33 ns |

All are schematic runs of `signoff sim signoff/trestle.toml settle --corner ss_cold --samples 8`. With the OTA extracted from its compact layout, the same run reads 39.6 ns nominal and 39.6 to 41.9 ns over the seeds, four of them over 40.5 ns: the wiring costs about 1.3 ns. The swap case spreads from 27 to 41 ns over the seeds while the DAC case stays within 1.5 ns, and seed 7 also starts furthest from zero (10.7 mV before the kick against 1.5 to 6 mV). So the swap case ends on a slow component of about a millivolt, which sits at the 0.1% band and moves the crossing by several nanoseconds for a small change in its size. A shorter nulling resistor speeds up the main transfer but not that component. Its source (an offset-driven common-mode step, or the charge of the idle C1 half) has not been found yet, and the row stays on the pending list.
