# Trimmed pole at ff_cold with the codes set at 27 C

A die is trimmed once, at 27 C and 1.2 V, and keeps its codes. Once the model bench trimmed each die at that condition and held the codes, the ff die got codes 6 and 6 (0.99566 and 0.99555 there) and read 1.00006 and 0.99985 at ff_cold, so path A left the window. At code 7 the pole rose by 0.0043, from 1.00006 at 27 C and 1.2 V to 1.00436 at ff_cold. The ss die stayed inside at ss_cold and ss_hot, where the pole falls by up to 0.0052.

The diagnosis used the step bench on the extracted cells (code 7, path A), with scratch copies of the path for the ideal-amplifier runs:

| Run | Pole | Reading |
|---|---|---|
| ff, 27 C, 1.2 V / ff, -40 C, 1.2 V / ff, 27 C, 1.32 V | 1.00006 / 1.00328 / 1.00140 | +0.0033 from temperature, +0.0014 from supply |
| ideal amplifier, gain 1e5, at ff 27 C and at ff_cold | 1.0018 / 1.0018 | the capacitors and switches do not drift |
| ideal amplifier, gain 1000, at ff 27 C | 0.9897 | the gain pulls the pole by about 12/A, 6.2/A of it in the sampling phase |
| OTA gain at its operating point, ff 27 C / ff_cold | 64.3 / 69.0 dB | about +0.0031 of the drift |
| clock period 1.5 times longer, ff 27 C | +0.0006 | the sampling phase has not settled at 27 C |
| clock period 1.5 times longer, ff, 85 C, 1.08 V | 0.9636 to 0.9904 | the hot fall is settling, not leakage |

3.2 dB of the 4.7 dB gain rise is the first stage. XN and XP sit at XM6's gate, only 0.26 V at ff and 27 C, where the cascodes XMC3 and XMC4 were in triode with the 12 um XMBN. They saturate when cold, and the gain climbs with them. Ideal dummy switches in the schematic leave the drift at +0.0030, so charge injection is not the cause. The real OTA also sits 0.006 to 0.008 above the pole that its gain predicts, nearly the same at 27 C and at -40 C, so that offset sets the code but not the drift. We have not found its cause.

The attempts, as the drift of the code 7 pole from the test condition to ff_cold and to ss_hot:

| Change | To ff_cold | To ss_hot | Note |
|---|---|---|---|
| none | +0.0043 | -0.0052 | |
| XM1 and XM2 20/1 um, XMBN 8 um | +0.0033 | -0.0040 | ss_cold settles in 41.6 ns |
| the same with 23 um dummies | +0.0020 | -0.0062 | the ss die falls out at ss_hot |
| the same with 24 um dummies | +0.0026 | -0.0052 | |
| XMBN 8 um | +0.0025 | -0.0040 | |
| XMBN 6 um | +0.0023 | -0.0039 | less gain at every corner, sinks in triode at ss_cold |
| XMBN 8 um, 24 um dummies | +0.0020 | -0.0048 | ff die 1.00005 at ff_cold |
| the same with the 6/0.25 um output device and 6.5 um nulling resistor | +0.0022 | -0.0042 | kept |

The longer input pair gained gain but lost more through slower dynamics. The dummy size trades the rise to ff_cold against the fall to ss_hot.

With the kept OTA the ff die gets codes 6 and 6 (0.99643 and 0.99631 at the test condition) and reads 0.99864 and 0.99843 at ff_cold. The ss die gets 7 and 7 (0.99818 and 0.99808) and reads 0.99670 at ss_cold and 0.99398 and 0.99387 at ss_hot. The rows are met, but the pole still rises by 0.0022 to ff_cold, so an ff die whose pole at its code lies above about 0.9978 at test would still leave the window there. What remains is mostly the output stage's gain rising towards cold and the sampling phase that has not settled at 27 C. About 10 dB more gain in the output stage, or a faster and better damped sampling loop, would take it out. This stays on the pending list as review_pole_drift.
