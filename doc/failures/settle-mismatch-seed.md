# Settling margin under mismatch at ss_cold

The settling row allows 45 ns, and we hold the transfer at ss_cold to 40.5 ns over 8 fixed mismatch seeds (row settling_mismatch) so that 10% is left. Seven seeds settle in 37.9 to 39.4 ns, but seed 7 takes longer in the case where the state swaps between +0.48 and -0.48 V with the DAC still.

| Attempt | Nominal ss_cold | Seeds 1 to 8 | Seed 7, swap case |
|---|---|---|---|
| OTA before the phase-margin resize | 39.4 ns | 39.0 to 40.5 ns (seed 1 stopped at the reset release) | 40.48 ns |
| Resized OTA (8/0.45 um output device, 7 um nulling resistor, 25 um dummies) | 38.3 ns | 37.9 to 40.7 ns | 40.72 ns |
| Same with a 6 um nulling resistor (not kept) | 35.9 ns | 35.4 to 41.3 ns | 41.33 ns |
| Resized OTA with about 1 pF from IBIAS to VDD (not kept) | 37.4 ns | 37.4 to 38.8 ns | 29.8 ns |

All are schematic runs of `signoff sim signoff/trestle.toml settle --corner ss_cold --samples 8`. With the OTA extracted from its compact layout, the same run read 39.6 ns nominal and 39.6 to 41.9 ns over the seeds, four of them over 40.5 ns: the wiring costs about 1.3 ns. The layout that keeps the phase lines off the CMFB (`ota-layout-clock-coupling.md`) reads 40.0 ns nominal and 39.9 to 41.1 ns, three seeds over. With the cascode bias, output device and nulling resistor of `ota-settling-ff-hot.md` it reads 39.6 ns nominal and 39.4 to 41.6 ns, one seed over. The swap case spreads from 27 to 41 ns over the seeds while the DAC case stays within 1.5 ns, and seed 7 also starts furthest from zero (10.7 mV before the kick against 1.5 to 6 mV). So the swap case ends on a slow component of about a millivolt, which sits at the 0.1% band and moves the crossing by several nanoseconds for a small change in its size. A shorter nulling resistor speeds up the main transfer but not that component. That component is the common-mode loop. The output common mode reaches IBIAS through the gate-drain capacitance of XM7P and XM7N, and IBIAS, set by the 1 uA diode XMB0, has a pole near 2 MHz inside that loop (`ota-margin-resize.md`). With a 26 um square MIM from IBIAS to VDD in a scratch copy of the OTA, the swap case at ss_cold fell to 23 to 35 ns over the seeds and the worst seed to 38.8 ns (schematic). The capacitor drew without trouble: `signoff run signoff/core.toml` on that copy passed DRC, LVS and extraction (31754 um2 for the OTA), and the extracted phase margin rose by about 5 degrees, to 71.2, 74.8, 71.9 and 69.9 degrees at tt, ss_cold, ss_hot and ff_cold. It did not move ff_hot_low (58.2 degrees, differential loop). But it slowed the bias at power-up. The startup bench read 34.7 mV at tt 3 us after the supply ramp, against 25 mV in the startup row and 10.4 mV without the capacitor. So that copy was not kept. A smaller capacitor, or one that is shorted while RSTN is low, is the next step. After these three attempts the row stays on the pending list.
