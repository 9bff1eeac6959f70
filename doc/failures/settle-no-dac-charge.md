# Settle bench: no charge through the DAC

The settle bench held the input at x = d, so C1's bottom plate sat at VREFN in both phases and the DAC switches never carried charge (the design review, R20). The bench now adds an x = 0 stretch after the x = d transfers. With D = 1 the state then cycles between about +0.48 V and -0.24 V, and in every transfer the DAC moves C1's bottom plate from VCM to VREFN. settle_ns is the worst of the four transfers, and settle_swap_ns and settle_dac_ns give each case. On the first circuit at ss_cold the x = 0 transfers settled in 40.5 ns against 41.6 ns for x = d; on the repaired OTA they are the slower case (38.2 ns against 33.0 ns).
