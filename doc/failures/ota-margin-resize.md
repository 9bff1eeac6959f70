# OTA: phase margin bought with the Miller capacitor costs ss_cold settling

The schematic OTA had 63.9 degrees at tt and 62.4 degrees at ff_cold in the sampling phase, and 51.9 and 57.9 degrees at the crossed corners ff_hot_low and ss_hot_fast_rc. We wanted 67 degrees at the locked corners and 60 at the crossed ones, so that the drawn OTA keeps 60 with its wiring, without giving up the settling margin at ss_cold (39.4 ns against 40.5 ns).

The obvious levers each cost settling. A Miller capacitor of 8.5 um square instead of 7.7 um added 4 to 6 degrees at every corner, but 8 um square on top of the other changes below took the settle bench at ss_cold from 38.1 to 42.1 ns. A shorter output device (0.5 um instead of 0.8 um) added 4 degrees at tt (6 in the differential loop) and took ss_cold from 39.4 to 40.6 ns, although the transfer-phase crossover moved up. The reason is the nulling resistor. In the transfer phase the feedback factor is high, and above the Miller zero the loop gain flattens at about gm1 times the resistor times the feedback factor, which at ss_cold (cold, slow resistors) sits close to 0 dB over 10 to 50 MHz. The loop then crosses over on that shelf and the last millivolt settles with a 6 to 7 ns time constant. A faster output device widens the shelf. A shorter resistor (7 um instead of 8 um) lowers it, and brought ss_cold back to 38.1 ns.

The sampling-phase margin then comes from the dummy input capacitors (25 um instead of 21 um square), which do not touch the transfer phase. Two more output-stage fingers a side gave only 2.4 degrees for 4.5 uA and were dropped.

After that the common-mode loop in the sampling phase binds (67 to 68 degrees at tt and ff_cold). Its phase drops by about 25 degrees between 1 and 5 MHz and stays flat up to its crossover near 9 MHz, so a lower common-mode loop gain (smaller CMFB capacitors) did not help. The dip is the IBIAS node. The output common mode reaches IBIAS through the gate-drain capacitance of XM7P and XM7N, and IBIAS, fed by a 1 uA source into the diode XMB0, sits at a pole that we estimate near 2 MHz under the gates of every PMOS mirror. In the ota bench at tt, 0.5 pF from IBIAS to VDD raised the common-mode margin from 67.6 to 70.3 degrees and 5 pF to 75.6 degrees, with no change to the differential loops. That is a new device, so it is not in this sizing.

Several sizings near the final one stopped the settle bench with "timestep too small" on a NaN solution, at its start or near 1.2 us: a 6 um nulling resistor (ss_cold), common-mode pair devices at 0.5 um (ss_cold), an output device of 10/0.4 um (ss_cold) and of 8/0.4 um (tt and ss_hot). An output device of 0.45 um and a 7 um resistor ran at all four corners.

The sizing kept is an output device of 8/0.45 um, a 7 um nulling resistor and 25 um dummies, at the same supply current (49.7 uA at tt). On the schematic OTA the ota bench reads 68.1, 74.4, 68.6 and 67.5 degrees at tt, ss_cold, ss_hot and ff_cold, and 61.3 and 64.4 degrees at ff_hot_low and ss_hot_fast_rc, with the common-mode loop binding at the locked corners. With 30 fF added from XN and XP to ground in a scratch copy of the bench it reads 65.5, 71.6, 66.2 and 64.7 degrees. The core configuration, with the OTA redrawn from these sizes on the layout as it stood, reads 62.5 degrees at ff_cold and 63.2 at tt.

The settle bench at ss_cold reads 38.4 ns, and 37.9 to 39.4 ns on seeds 1 to 6 and 8. Seed 7 stops at its first operating point (gmin and source stepping fail, see ota-static-operating-point.md), so that run gives no figure. In a scratch copy of the seed 7 deck with `gmin=1e-13`, or with a nodeset of the CMFB nodes at VCMI, it settles in 40.0 ns with the state 40.7 mV off zero before the kick. The previous sizing ran at seed 7 and read 40.8 ns.
