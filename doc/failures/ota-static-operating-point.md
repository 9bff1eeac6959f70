# Repaired OTA: no static operating point at some corners

With the repaired OTA (long mirror units, wide-swing cascode bias), ngspice can't find the first operating point of several decks. In the CI rehearsal the whole-modulator record at ss_hot stopped at its initial time point ("Transient op failed, timestep too small"), and `path_step` stopped the same way at tt, ss_hot and ff_cold and at three crossed corners. Gmin and source stepping both fail. On the ss_hot modulator deck, a nodeset of the path outputs at VCM and the CMFB nodes at VCMI converges, but to both outputs near the supply (1.036 V at 1.08 V). In a static phase the switched-capacitor common-mode loop has no defined DC level and only the 1e12 ohm shunts set its floating nodes, and the OTA's inner common-mode loop is positive at DC (design review, R22), so the railed solution is the one the solver finds. The first OTA converged in the same decks.

Not mended yet. The candidates are a start that the solver can reach (for example `.ic` on the CMFB and virtual-ground nodes of every path, checked at every corner), or a common-mode loop with no railed DC solution. Until then main_corners and path_swing fail at ss_hot.
