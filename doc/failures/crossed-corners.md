# Crossed corners: OTA phase margin hot with fast passives, path step operating point

`make crossed` ran each block's short bench once at four crossings of the specification's ranges that the locked corners leave out (schematic OTA, extracted capacitor array and trim bank, before the settle bench's start state was fixed). Two blocks missed.

The OTA's phase margin was 51.9 deg at ff_hot_low (fast transistors and passives, 85 C, 1.08 V) and 57.9 deg at ss_hot_fast_rc (slow transistors, fast passives, 85 C, 1.08 V), against 60 deg. The weakest loop there is the differential loop in the sampling phase. Fast passives shrink the Miller capacitor and the nulling resistor together while the hot output stage has the least gm, a pairing that no locked corner holds (ss_hot has slow passives, ff_cold is cold). Not mended yet: the Miller zero and the output stage's gm need to be set for that pairing.

The path step stopped at its operating point at ss_cold_high, ff_cold_slow_rc and ss_hot_fast_rc: gmin and source stepping both failed, and a plain operating point at ss_cold_high converged only at a loose tolerance, with both path outputs at the supply. The common-mode loop of the repaired OTA has a positive inner loop at DC (design review, R22), so a static operating point of the clocked path has a railed solution beside the working one. Not mended yet: the benches need a start that a static solver can reach, or the OTA a common-mode loop with no railed solution. At ff_hot_low the step did run and gave p = 0.974 at code 7 (0.946 at code 0, 1.006 at code 15), so the trim still reaches the window there.

The same stop then showed at the locked corners: `signoff sim signoff/trestle.toml path_step --corner tt,ss_cold,ss_hot,ff_cold` with the repaired OTA stopped at the operating point at tt, ss_hot and ff_cold and ran only at ss_cold. The model bench, which steps the same path with both paths started through `.ic`, ran at every corner and over 8 seeds in the CI rehearsal, so its poles stand in for the step bench's until the start is mended.
