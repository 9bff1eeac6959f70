# Crossed corners: OTA phase margin hot with fast passives, path step operating point

`make crossed` ran each block's short bench once at four crossings of the specification's ranges that the locked corners leave out (schematic OTA, extracted capacitor array and trim bank, before the settle bench's start state was fixed). Two blocks missed.

The OTA's phase margin was 51.9 deg at ff_hot_low (fast transistors and passives, 85 C, 1.08 V) and 57.9 deg at ss_hot_fast_rc (slow transistors, fast passives, 85 C, 1.08 V), against 60 deg. The weakest loop there is the differential loop in the sampling phase. Fast passives shrink the Miller capacitor and the nulling resistor together while the hot output stage has the least gm, a pairing that no locked corner holds (ss_hot has slow passives, ff_cold is cold). Not mended yet: the Miller zero and the output stage's gm need to be set for that pairing.

The path step stopped at its operating point at ss_cold_high, ff_cold_slow_rc and ss_hot_fast_rc: gmin and source stepping both failed, and a plain operating point at ss_cold_high converged only at a loose tolerance, with both path outputs at the supply. The common-mode loop of the repaired OTA has a positive inner loop at DC (design review, R22), so a static operating point of the clocked path has a railed solution beside the working one. Not mended yet: the benches need a start that a static solver can reach, or the OTA a common-mode loop with no railed solution. At ff_hot_low the step did run and gave p = 0.974 at code 7 (0.946 at code 0, 1.006 at code 15), so the trim still reaches the window there.

The same stop then showed at the locked corners: `signoff sim signoff/trestle.toml path_step --corner tt,ss_cold,ss_hot,ff_cold` with the repaired OTA stopped at the operating point at tt, ss_hot and ff_cold and ran only at ss_cold. The model bench, which steps the same path with both paths started through `.ic`, ran at every corner and over 8 seeds in the CI rehearsal, so its poles stand in for the step bench's until the start is mended.

## After the repairs

The path step's stop was the static operating point of the switched-capacitor common-mode loop (`ota-static-operating-point.md`). With the outputs, virtual grounds and CMFB nodes started through `.ic`, `signoff sim benches/crossed.toml path_step` ran at all four crossings on the same OTA: code 7 gives 0.9966, 0.9738, 0.9969 and 0.9910 at ss_cold_high, ff_hot_low, ff_cold_slow_rc and ss_hot_fast_rc, and codes 7, 12, 7 and 8 bring the pole into the window.

The OTA was resized for phase margin (`ota-margin-resize.md`): a shorter output device, a shorter nulling resistor and larger dummy input capacitors. The ota bench then reads 61.3 deg at ff_hot_low and 64.4 deg at ss_hot_fast_rc on the schematic OTA, and 58.2 and 62.2 deg with the OTA extracted from its compact layout (62.4 deg at ss_hot_fast_rc with the layout that keeps the phase lines off the CMFB). ff_hot_low still misses on the drawn OTA, in the differential loop of the sampling phase, and stays on the pending list.

The same loop missed at ff, 85 C, 1.32 V with fast passives (ff_hot_high), which `benches/crossed.toml` does not hold: `signoff sim signoff/trestle.toml ota --corner ff_cold --at temp=85 --at vdd=1.32` on the extracted OTA read 56.6 deg in the differential sampling loop and 57.7 dB of gain. The cascode bias and output device of `ota-settling-ff-hot.md` repaired both: 63.2 deg at ff_hot_low and 62.9 deg at ff_hot_high, and 63.9 deg at ss_hot_fast_rc.
