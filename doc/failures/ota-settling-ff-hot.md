# OTA: the transfer rang at ff, 85 C with fast passives

The settle bench on the extracted OTA read 47.8 ns at ff, 85 C, 1.08 V with fast passives and 46.1 ns at 1.32 V, against the 45 ns of the settling row. The locked corners read 30.2 to 40.0 ns, so the miss hid at a crossing that no locked corner holds. The transfer rang, with the error at +5.6% of the step at 25 ns and -0.27% at 40 ns, and the differential loop of the sampling phase had 58.2 and 56.6 degrees of phase margin there.

The cause is the first stage's headroom. XN and XP sit at the gate of the output device XM6, only about 0.22 V at ff, 85 C, which leaves the cascodes XMC3 and XMC4 in triode with about 15 mV across them. Their channel and the sink's drain then load XN and XP, which lowers the non-dominant pole and the DC gain (56 dB there), and fast passives make the nulling resistor smallest at the same corner.

The attempts, all on the extracted OTA (settle in ns, the worst of the four transfers; phase margin in degrees at tt, then at ff, 85 C, 1.08 V and 1.32 V):

| Change | ff 85 C 1.08 V | ff 85 C 1.32 V | ss_cold | ss_hot | Gain at tt | Phase margin |
|---|---|---|---|---|---|---|
| none | 47.8 | 46.1 | 40.0 | 38.0 | 66.3 dB | 66.4 / 58.2 / 56.6 |
| XM6 8/0.13 um | 35.5 | 33.7 | 42.3 | | 61.6 dB | 69.4 / 65.6 / 65.4 |
| XM6 8/0.18 um | 35.4 | | 41.9 | | 63.5 dB | 69.2 / 64.9 / 64.4 |
| XM6 8/0.3 um | 41.6 | | | | 65.4 dB | 68.1 / 61.2 / 59.5 |
| XM6 6/0.25 um | 34.6 | | 40.7 | 42.0 | 64.2 dB | 67.7 / 63.0 / 61.1 |
| XM6 6/0.25 um, nulling resistor 6.5 um | 34.5 | 39.2 | 39.2 | 40.5 | 64.2 dB | 67.3 / 62.6 / 60.8 |
| the same with a 7.5 um square Miller capacitor | | 40.3 | 41.5 | 37.1 | 64.2 dB | 66.3 / 61.3 / 59.4 |
| XMBN 8 um and 24 um dummies alone (the pole-drift repair) | 34.8 | 40.9 | 40.4 | 39.3 | 66.3 dB | 66.4 / 60.2 / 58.6 |
| both, kept | 34.8 | 32.6 | 39.6 | 40.8 | 64.0 dB | 67.2 / 63.2 / 62.9 |

A shorter output device puts less gate capacitance on XN and XP and lifts them, but it lengthens the slow tail of the transfer at ss_cold, which the shorter nulling resistor takes back. An rppd nulling resistor tracks the output device better over corners (1.09 times its typical value at ss_cold and 0.91 at ff, 85 C, against 1.44 and 0.65 for rhigh), but drawn straight at 40 um it doubled the wiring on XN and XP and slowed the ss_cold transfer, so it was not kept.

The kept OTA has the 6/0.25 um output device, the 6.5 um nulling resistor, the 8 um XMBN and the 24 um dummies. It costs about 2 dB of DC gain (64.0 dB at tt) and 2.8 ns of settling at ss_hot. Over the 8 mismatch seeds at ss_cold the settle bench reads 39.4 to 41.6 ns (39.9 to 41.1 ns before), one seed over the 40.5 ns of settling_mismatch instead of three. The cascodes are still short of saturation at ff, 85 C.
