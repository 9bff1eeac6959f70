# Settle bench: the kick landed on an unknown state

The settle bench holds u = 0, which only swaps s for -s, and then kicks the state with one sample at x = +0.5 V, expecting it to land at +0.49 V. It never set the state before the kick, so the kick landed on whatever the supply ramp and reset had left. With the extracted capacitor array and trim bank and the repaired OTA at ss_cold, that was about -0.48 V, the transfers swung between +0.96 and -0.96 V, far past the path's range, and settle_ns read 58.2 ns. The schematic cells happened to leave the state near zero (38.6 ns). The deck now starts from s = 0 through `.ic` on the outputs and prints state_before_kick_mv, held to 50 mV by the row settle_start_state. The same run then gave 1.1 mV before the kick and 39.4 ns.
