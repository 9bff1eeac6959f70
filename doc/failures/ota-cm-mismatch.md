# OTA: output common mode set by mismatch

The design review (R19) found the output common-mode error of 18 OTA instances at ss_cold spread over -17.6 to +53.0 mV (19.8 mV sigma). A DC run of 30 OTAs, each with its own bias branch and the common-mode loop closed through an ideal DC path, gave the same 19.7 mV sigma, and a threshold sensitivity sweep named the devices. XMB1, the single 1 um2 PMOS that feeds the sink reference, gave 14 mV of it, and the self-biased cascode gave 10 mV more: XMB2 sat in triode (55 mV across it against 132 mV needed), so each millivolt of XMBC's threshold moved the sink current by about 1.3%. XMB2 itself added 7 mV. The 4 uA common-mode pair turns a sink error of 1% into about 5 mV at the output.

We redrew every mirror as fingers of a long unit (PMOS 2/2 um, NMOS 4/8 um, each near 1 uA), gave the sink reference four fingers (4 uA, 4.5 uA at tt), and bias the cascode gates from a branch of their own (XMB3 into the long diode XMBN), about 0.16 V above the sink gates, so XMB2 and the sinks keep 0.14 V against 0.12 V needed at ss_cold. The common-mode pair got longer and wider devices of equal width (XM9 against XM10P plus XM10N), and the 13% skew of XM9 was dropped. The DC run now gives 5.2 to 5.5 mV sigma over 30 OTAs at ss_cold. A common-mode tail of 8 uA would halve that again, but it slowed the ss_cold transfer (42 ns against 36 ns in ota_step), so it stays at 4 uA. The bias cell's sinks went from 1/2 um to 2/4 um in two fingers, which tightens each OTA's currents.
