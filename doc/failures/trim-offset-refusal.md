# The production trim refused a working part for its offset

## What was seen
A CI run of the model bench stopped at tt, mismatch seed 5: the production trim refused the part's capture on its bit density. Path A's bit mean over the large tone at all 16 codes read -0.108, against the limit of 0.1, while its bits still changed on 30.4% of the samples at the stillest code. The step fit of that seed puts path A's bit-locked DAC charge at d(+1) = 0.881 and d(-1) = 1.130, an offset of -30.2 mV per transfer (offset_mv_c07). The model gives this part 52.50 dB peak SNDR and 55.37 dB image rejection at its codes 7 and 7, so the part works. The model bench went on at stand-in codes and printed trim_refused = 1, which no row judged. The project row trim_every_seed (trim_refused at most 0 over the 8 seeds of the model bench at tt) now judges it.

## Cause
The offset is the OTA's input offset, multiplied by the path. Charge conservation on the virtual-ground node gives a state offset per transfer of (C_D vg1 + (C1 + C2) vg2) / C3, where vg1 and vg2 are the differential virtual-ground voltages at the end of the sampling and transfer phases. C_D is a dummy input capacitor. It joins the virtual ground in the sampling phase and is reset to VCMI in the transfer phase, so every cycle it carries away its share of the offset. With C_D about 880 fF, C1 + C2 = 375 fF and C3 = 155 fF, an input offset reaches the state about 8.1 times over.

Sensitivity runs confirmed this. They were scratch runs of the path_step deck at tt on the schematic, code 7 only, with a 2 mV source in series with one gate of path A's OTA:

| Gate moved by 2 mV | State offset, mV | Per mV |
|---|---|---|
| XM1 (input device) | -16.60 | 8.30 |
| XM3 (first-stage sink) | -15.68 | 7.84 |
| XM10N (common-mode pair) | -3.83 | 1.92 |
| XMC3 (cascode) | -0.45 | 0.23 |
| XM6N (output device) | +0.23 | 0.11 |

The nominal part read 0.014 mV. Each device's sensitivity was multiplied by the kit's threshold mismatch for a device pair (2.2 mV um for PMOS and 3.9 mV um for NMOS, over the root of the area). The input pair then gives 11.6 mV rms, the sinks 3.1 mV, the common-mode pair 2.4 mV, the mobility and length terms about 1.6 mV, and the cascodes and output devices under 0.5 mV each. Their root sum is 12.3 mV rms. The step bench over 8 seeds with the extracted OTA (`signoff sim signoff/trestle.toml path_step --corner tt --samples 8`) reads -30.2 to +8.0 mV, 11.6 mV standard deviation about a mean of -9.4 mV. Of the devices that the last OTA change touched, the output devices reach the offset 0.11 times per mV. The cascode bias XMBN is shared by both halves, and the nulling resistors carry no DC current. These were not run.

The spread did not grow with that change. The earlier note reported 4.6 mV rms over seeds 1 to 5 for the OTA before it. The same step bench on that OTA (circuit/ota.spice of the commit before b8315ad, drawn and extracted, on the present benches) reads +15.8, -5.0, -24.3, -17.0, -7.0, -13.0, -5.2 and -8.8 mV over seeds 1 to 8: 11.7 mV standard deviation about -8.1 mV. Its dummies were 21 um, which gives an offset gain of 7.0 per mV of XM1 (same scratch sensitivity run), against 8.3 now. We do not know how the 4.6 mV figure was made. Its scratch data is gone, and it is withdrawn. The CI run on that OTA trimmed all 8 seeds. Its model bench steps both paths in a deck of its own, so it draws other offsets than these, and we do not know them.

## Attempt: a dummy that keeps its charge
Without the reset switches XSD3 and XSD4, a dummy brings its charge back at the next sampling phase. Each cycle it then carries away only the change of vg1, and the offset gain falls to the (C1 + C2) / C3 part: 2.6 per mV of XM1 (scratch run). The band sits at half of each path's sampling rate, though, where vg1 changes sign every sample, so the same memory doubles the dummy's pull in band. The pole at code 7 fell by 0.0037 (0.99032 to 0.98658), twice the dummy's share of the finite-gain error, and its drift over corners grows with it. The dummy's share of the OTA noise frozen at the end of sampling doubles in amplitude too. By hand, that takes the noise estimate from -58.7 to about -55.4 dBFS at tt, and the model's peak SNDR at ss_cold from 51.86 dB to about 48.6 dB, under the 50 dB stretch row that holds now. This estimate was not run: the noise bench reads the reset switches from the netlist and stopped without them. Dropped.

A larger input pair lowers the offset only with the square root of its area, while its gate capacitance lowers the transfer-phase feedback factor. The settling row at ss_cold has no room for that (settling_mismatch is pending at 41.6 ns against 40.5 ns). Not tried.

## Fix
An offset of this size is inherent to the dummy reset at this input pair, so the bit-density limit is now set against the circuit's own offset spread rather than against model parts with DAC levels 0.8% apart. scripts/offset_bias_study.py runs 600 model parts with path offsets of -3 mV +/- 12.3 mV rms at -58.7 dBFS of noise. It finds a bias of 0.0037 per mV of offset with 0.015 rms scatter, so the bit mean of the spread is -0.012 +/- 0.048. At the old limit of 0.1 it refused 55 of the 600 parts (1.8 sigma). The limit is now 0.18, 3.5 sigma out, about one part in 1700, and it refused none of the 600. A capture biased by 0.2 (test_biased_bits) is still refused. tests/test_trim.py adds parts with -35 and +30 mV on either path, which are trimmed to their codes, and parts with 70 mV on either path, which are refused with the path named. The model bench still goes on past a refusal, and trim_every_seed now fails the run if any seed at tt is refused.

## After the fix
The CI rehearsal of the commit with the new limit (`.ci/run` on a clean clone, 4213 s wall) trimmed all 8 seeds at tt: trim_every_seed read 0 on every seed. Seed 5 got codes 7 and 7, the codes at which the refused run had gone on, so its figures (52.50 dB peak SNDR, 55.37 dB image rejection, poles 0.99592 and 0.99854) stand. Not run: the noise and corner benches of the dummy that keeps its charge, whose figures above are estimates by hand.
