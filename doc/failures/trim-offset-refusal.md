# The production trim refused a working part for its offset

A CI run of the model bench stopped at tt, mismatch seed 5: the production trim refused the part's capture on its bit density. Path A's bit mean over the large tone at all 16 codes read -0.108, against the limit of 0.1, while its bits still changed on 30.4% of the samples at the stillest code. The image rejection and pole rows then had no value for that seed, and the spec check failed.

The bias is the path's offset. The step fit of that seed puts path A's bit-locked DAC charge at d(+1) = 0.881 and d(-1) = 1.130, an offset of -30.2 mV (offset_mv_a), where the other seeds read -18.4 to +17.2 mV and the nominal part -3.4 mV. The path's bit mean over the large tone follows it at every code, not only at the codes above 1: over path A's 8 dead codes alone it reads -0.123 (a scratch run with the mean taken over the dead codes, not kept), and the same part with its DAC levels made equal reads -0.05 to +0.07 at each code. The offset costs little in band: the model gives this part 52.50 dB peak SNDR and 55.37 dB image rejection at its codes 7 and 7, and the same part with equal DAC levels gains about 0.5 dB of SNDR at -6 dBFS (2^14-sample scratch runs of the model).

So the bit-density limit, set on model parts whose DAC levels differ by at most 0.8%, refuses a part of the circuit's own mismatch spread that works. The model bench now treats that refusal as it treats a trim-span refusal: the part fails at test, and the bench goes on at the codes that the pick would give (each path's highest code whose model pole lies under 1) and prints trim_refused = 1 with the refusal. The refusal stays on the pending list as trim_offset_refusal. The repair is either a smaller offset in the path (we expect the OTA's input offset to reach the state through the noise gain of about 9 of the sampling phase, but have not checked it) or a bit-density limit set against the offset spread of the circuit and a capture fault that it must still catch, neither done yet.

The offsets grew with the last OTA change. The step bench (`signoff sim signoff/trestle.toml path_step --corner tt --samples 5`) reads, as offset_mv at code 7 over seeds 1 to 5 (path A):

| OTA | Offsets, mV | rms |
|---|---|---|
| before the cascode bias and output device changed | -1.6 to +7.4 | 4.6 mV |
| XMBN 8 um and 24 um dummies alone | -15.9 to +12.4 | 12.0 mV |
| 6/0.25 um output device and 6.5 um nulling resistor alone | -34.7 to +7.9 | 21.8 mV |
| both (the present OTA) | -30.2 to +8.0 | 15.2 mV |

A change to the OTA's netlist draws each seed's mismatch anew, so a seed cannot be followed from one row to the next, and five seeds give only a rough spread. The spread is about three times what it was before the change, with either half of the change, and we have not found why. The CI run before the change trimmed all 8 seeds.

The step bench's sampled states of seed 5 at code 7 (path A, `path_step`) show where the offset sits. On the OTA before the change they read +0.3421, -0.1935, +0.3407, -0.1921, +0.3391, -0.3361 V; on the present OTA +0.3424, -0.2246, +0.3401, -0.2224, +0.3377, -0.3654 V. The positive states hardly move, while every negative state lies about 30 mV further out. So the offset is not a plain shift of the input: it depends on the sign of the state, which points at one half of the OTA losing headroom on one swing direction (XN and XP sit low at the short output device's gate, and the cascodes are near triode), rather than at the input pair. This has not been checked by a run.
