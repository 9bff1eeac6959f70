# trestle-if

trestle-if is a hard macro for the low-IF receiver of a low-power radio on IHP SG13G2. It is a
second-order two-path bandpass sigma-delta modulator that digitizes a 100 kHz channel centred at
4 MHz from a 16 MHz clock. Two interleaved switched-capacitor path filters, each clocked at 8 MHz,
replace the biquad of a single-path design, so the noise-shaping zero stays at fs/4 whatever the
capacitor values. Each path's pole sits at z = -1 of its own clock and is held there by the ratio
C2/C3 of unit capacitors, with a 4-bit trim per path to set it after production test.

```
            +-----------------------------------------------+
 INP, INN --+--> path A (SC filter, OTA) --> comparator A --+--> DOUTA
            |        ^ DAC (d = -v)              |          |
            |        +---------------------------+          |
            +--> path B (SC filter, OTA) --> comparator B --+--> DOUTB
                     ^ DAC (d = -v)              |
                     +---------------------------+
 CLK, RSTN --> clock generator (divide by 2, non-overlapping phases, strobes) --> DPHASE
 IBIAS ------> bias (one 1 uA sink per OTA)
 VCM, VREFP, VREFN from the bench; the top plates and virtual grounds sit at VCMI = VREFN
```

Path A samples on even CLK cycles and path B on odd ones. Each path is the loop
s[m+1] = -p s[m] + g x[m] + g v[m] with v = sign(s), g = C1/C3 = 0.486 and p = C2/C3 - 1 = 1.
The plan of record and its review are in `doc/design_review.rst`; the blocks are described in
the comments of their SPICE files under `circuit/`.

## Results

Every figure below is from transistor-level SPICE on this machine with ngspice 45, or from the
model of errors and noise where a figure says "model". The OTA, the capacitor array and the trim
bank of the paths are simulated as extracted from their layouts (capacitance only) in every
bench, except where a figure says "schematic". Every other cell is the schematic with junction
areas and estimated wire loads. Each figure names the bench that made it.

The rows of the specification and of the project, from `.ci/run` with an empty HOME on a clean
clone of the commit that set the trim's bit-density limit against the circuit's offset spread
(`signoff run signoff/trestle.toml`, the CI rehearsal). The production trim picked codes for
every mismatch seed at tt (trim_every_seed: 0 parts refused of 8; seed 5 at codes 7 and 7):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| model_agreement: demodulated -6 dBFS tone, transistors against the model | at most 0.5 dB | 0.042 | 0.054 | 0.041 | 0.034 | modulator |
| main_typical, main_corners: in-band SNDR, -6 dBFS tone, 512 samples | at least 30 dB | 40.43 | 38.46 | 40.86 | 41.39 | modulator |
| Demodulated tone (tone_dbfs) | -6 dBFS applied | -6.00 | -5.96 | -6.00 | -5.99 | modulator |
| path_swing: least distance of a path output from a rail | at least 0.15 V | 0.373 | 0.324 | 0.329 | 0.415 | modulator |
| power: supply, references and IBIAS | at most 150 uW at tt | 132.8 | | |  | modulator |
| sndr_peak: peak in-band SNDR after trim (model) | at least 45 dB (stretch 50) | 55.79 | 51.86 | 54.47 | 55.81 | model |
| image_rejection: -6 dBFS tone after trim, 8 seeds (model) | at least 40 dB (stretch 50) | 55.37 to 71.16 | | | | model |
| image_rejection_untrimmed: the same at code 7, printed (model) | none | 54.42 to 71.16 | | | | model |
| pole_low, pole_high: trimmed pole, both paths, 8 seeds | 0.99 to 1.0 | 0.99557 to 0.99910 | | | | model |
| trimmed_pole_low, trimmed_pole_high: the same without mismatch, codes set at 27 C and 1.2 V and held at the corner | 0.99 to 1.0 | 0.99881 to 0.99884 | 0.99669 to 0.99670 | 0.99387 to 0.99398 | 0.99843 to 0.99864 | model |
| ota_gain: OTA DC gain under the path load | at least 50 dB | 64.0 | 62.3 | 61.1 | 66.5 | ota |
| ota_phase_margin: lowest of four loops | at least 60 deg | 67.2 | 72.1 | 68.2 | 66.1 | ota |
| settling: worst of four transfers to 0.1% | at most 45 ns | 33.9 | 39.6 | 40.8 | 30.1 | settle |
| settling_ff_hot_low, settling_ff_hot_high: the same at ff, 85 C, 1.08 V and 1.32 V, fast passives | at most 45 ns | | | | 34.8 / 32.6 | settle |
| startup: output common mode 3 us after the supply ramp | at most 25 mV | 3.4 | 3.1 | 1.0 | 8.8 | startup |
| ota_cm_recovery: common mode back within 10 mV after the CMFB node is railed | at most 2000 ns | 1397 | 1397 | 1272 | 1397 | ota_recover |
| startup_reset: divider reset from the wrong state, path A first | 1 | 1 | 1 | 1 | 1 | startup |
| latch_reset: comparator latch outputs from their rails in reset | at most 60 mV | 0.013 | 0.012 | 0.012 | 0.014 | startup |
| strobe_after_transfer: strobe after the transfer switches are off | at least 0 ps | 93 | 197 | 173 | 52 | clockgen |
| settle_start_state: path state before the settle kick | at most 50 mV | 1.2 | 1.8 | 1.3 | 0.8 | settle |
| ota_cm_mismatch: OTA common-mode error, 8 seeds | within 25 mV | | -14.4 to +8.1 | | | ota |
| settling_mismatch: settling, 8 seeds | at most 40.5 ns | | **39.4 to 41.6** | | | settle |

That run ended SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/trestle.toml`,
with exit 0: every row that it measured was met except settling_mismatch, which is on the
pending list after three recorded attempts (`doc/failures/settle-mismatch-seed.md`). The rows
of the control logic were not measured, because the logic is not built yet. The pole, image and SNDR rows of the model
are judged at the codes that the production trim picks, each die trimmed at 27 C and 1.2 V
(see below). Both planted faults of `signoff/trestle.toml` were caught: the early strobe by
strobe_after_transfer (-92.9 to -59.9 ps), and the trim bank on the wrong top plate by
trimmed_pole_low. With that fault the trim refuses every part (code 15 still dead), and the pole
left at code 15 reads 0.932 to 0.940 over the four corners, while sndr_peak reads 45.6 to 47.8 dB
and is still met.

The four modulator records ran with no restart and took 3080, 3307, 3052 and 3089 CPU s (tt,
ss_cold, ss_hot, ff_cold), and the model bench printed 362 to 912 CPU s a run. The rehearsal
took 4213 s wall on an otherwise idle machine, of which the planted faults took 757 s. Power at
the other corners, which no row judges, was 109.8 uW at ss_cold, 112.3 uW at ss_hot and
157.0 uW at ff_cold (1.32 V).

![Output spectrum at tt](doc/spectrum_tt.png)

The spectrum above is a 512-sample record of an earlier CI rehearsal at tt, before the repairs of this
section, drawn by `scripts/plot_spectrum.py` from the bits that the modulator bench saved.

### Model of errors and noise (model bench)

The specification's 45 dB row and its image-rejection row are judged on the model, because a
transistor record long enough for them would take hours a corner. The model is the loop of each
path as the circuit builds it,

    s[m+1] = -p s[m] + g (x_net[m] + a3 x_net[m]^3) + g d(v[m]) v[m] + n[m],   v[m] = sign(s[m])

in units of the reference VREFP - VREFN, with path A on the even output samples and path B on the
odd ones (`trestle/model.py`). Every parameter comes from transistor runs that the `model` bench
makes itself at its own corner and seed:

| Parameter | Run | Note |
|---|---|---|
| g, p at each stepped code, d(+1), d(-1) | path step of both paths (`trestle/pathstep.py`) | d for each bit keeps the bit-locked DAC charge apart from g |
| H, the complex gain of each path's input network at the tone | tracking run (`trestle/tracking.py`) | its phase holds the sampling skew between the paths |
| a3 | tracking run at -12, -6 and 0 dBFS | the magnitude of the fitted third-order term, with the sign of its in-phase part |
| clip | DC sweep of the OTA in the transfer configuration (`trestle/noise.py`) | differential output where the incremental gain has halved |
| n, the state noise of one transfer | noise estimate (`trestle/noise.py`) | seeded, from the estimated input-referred noise |

The trimmed codes come from the production trim (below), run on model captures of the bench's
own part at all 16 codes and confirmed by transistor steps at the picked codes. The bench then
prints sndr_peak_db (the best in-band SNDR of a 4.0113 MHz tone over a sweep from -40 to 0 dBFS
in 1 dB steps, 2^16 samples a level), image_rejection_db (the tone over its mirror image at -6
dBFS, at the trimmed codes) and image_rejection_untrimmed_db (at code 7).

From the CI rehearsal above (nominal runs at the four corners and 8 seeds at tt). Every figure in this table except the codes and poles comes from the model. The codes come
from the production trim on model captures at 27 C and 1.2 V, and the poles from transistor steps
at those codes at the run's own corner:

| Run | Codes A / B | Pole min / max | sndr_peak_db (level) | SNDR at -6 dBFS | image_rejection_db | untrimmed | Noise estimate | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 7 / 7 | 0.99881 / 0.99884 | 55.79 (-1 dBFS) | 49.04 | 73.75 | 73.75 | -58.70 dBFS | 462 |
| ss_cold | 7 / 7 | 0.99669 / 0.99670 | 51.86 (-3 dBFS) | 48.29 | 69.33 | 69.33 | -59.97 dBFS | 719 |
| ss_hot | 7 / 7 | 0.99387 / 0.99398 | 54.47 (-1 dBFS) | 49.59 | 68.62 | 68.62 | -58.48 dBFS | 723 |
| ff_cold | 6 / 6 | 0.99843 / 0.99864 | 55.81 (-1 dBFS) | 50.14 | 76.70 | 79.55 | -59.12 dBFS | 912 |
| tt, seed 1 | 7 / 7 | 0.99597 / 0.99798 | 54.21 | 49.36 | 61.59 | 61.59 | -58.71 dBFS | 453 |
| tt, seed 2 | 6 / 7 | 0.99557 / 0.99640 | 54.26 | 49.08 | 64.24 | 56.21 | -58.67 dBFS | 414 |
| tt, seed 3 | 7 / 7 | 0.99720 / 0.99908 | 53.60 | 49.00 | 58.26 | 58.26 | -58.65 dBFS | 410 |
| tt, seed 4 | 7 / 7 | 0.99569 / 0.99896 | 54.93 | 48.99 | 71.16 | 71.16 | -58.64 dBFS | 377 |
| tt, seed 5 | 7 / 7 | 0.99592 / 0.99854 | 52.50 | 48.42 | **55.37** | 55.37 | -58.72 dBFS | 390 |
| tt, seed 6 | 7 / 7 | 0.99777 / 0.99897 | 55.14 | 48.65 | 66.92 | 66.92 | -58.71 dBFS | 370 |
| tt, seed 7 | 6 / 6 | 0.99697 / 0.99742 | 54.85 | 49.85 | 66.56 | 70.56 | -58.66 dBFS | 362 |
| tt, seed 8 | 7 / 6 | 0.99729 / 0.99910 | 55.08 | 48.38 | 68.31 | **54.42** | -58.73 dBFS | 375 |

sndr_peak (at least 45 dB at every corner) is met with 6.9 dB to spare at ss_cold, the worst
corner, and the stretch row's 50 dB is met too. image_rejection (at least 40 dB at the worst of
8 seeds) reads 55.4 dB, over the stretch row's 50 dB, and untrimmed 54.4 dB at its worst. The
worst seed, 5, has its two paths at code 7 with poles 0.99592 and 0.99854 and a gain ratio of
1.0003; we have not split its image into the shares of the errors. The
gain ratio spans 0.9972 to 1.0015 over the seeds. Over seeds 1 to 7 at
ss_cold, from a run of `make model CORNER=ss_cold` before the production trim (the stepped code
nearest 0.995 on each path, while that target still took the seeds; seed 8 was stopped),
sndr_peak_db read 51.14 to 52.01 dB and image_rejection_db 58.10 to 65.01 dB (untrimmed 56.33
to 64.33 dB), with -29 to +78 ps of skew between the paths. ss_cold has the lowest peak because
its input networks have ten times the third-order term of tt (a3 about 0.011, -51 dBc of HD3 at
0 dBFS), which the tone's third harmonic folds 34 kHz under the centre. The CPU times are from
the CI rehearsal, where the model runs shared the 8 cores with the four records and the short
benches.

The noise estimate (R34) sums kT/C of every capacitor sampled or reset each cycle and the OTA
noise from `.noise` of the path held in its sampling and transfer configurations. It is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
At tt, in dBFS in the 100 kHz band (from the same run):

| Part | dBFS | Part | dBFS |
|---|---|---|---|
| OTA, frozen at the end of sampling | -60.48 | C2 in sampling / transfer | -73.12 / -73.12 |
| OTA, frozen at the end of transfer | -67.96 | C1 in sampling / transfer | -79.21 / -79.21 |
| Dummy input capacitors, reset | -68.81 | Trim capacitance | -81.83 |
| Dummy input switches, release | -74.59 | CMFB switches | -93.29 |
| **Sum** | **-58.70** | | |

The OTA noise sampled at the end of the sampling phase dominates: the dummy input capacitors hold
the feedback factor low there, and the noise gain comes out at 9.0 (by hand about 8). The
kit's rppd and rhigh resistors make 1.000 and 1.002 times 4kTR in `.noise`, which the bench
checks on every run. The clip is 0.906 V differential at tt (1.81 reference units), 0.831 V at
ss_cold and 1.048 V at ff_cold.

The two input networks at tt (`tracking`, from the same run) have |H| within 1e-5 of 1, phases
of +0.061 and +0.081 degrees at 4.0113 MHz (14 ps of skew between the paths), and a3 of 0.0017
and 0.0011, -67.5 dBc of HD3 at 0 dBFS. Their phase and gain alone would allow 74.9 dB of image
rejection. At ss_cold the skew is 30.8 ps and the networks alone allow 68.1 dB.

A trimmed path has a dead zone (R33). At tt, with the pole at 0.9988 and the estimated noise, a
tone 20 or 45 kHz above the centre reads more than 6 dB under its own level at -50 and -45 dBFS
and below, and a tone 5 kHz above it at no level down to -60 dBFS: the leaky path locks to its
fixed point and its bits stop carrying the tone. At ss_cold (pole 0.9967) the levels are -55,
-45 and -40 dBFS. The bench prints the SNDR and the demodulated tone against level down to -60 dBFS at those three
offsets at every corner.

### Agreement of the transistors with the model (modulator bench)

model_agreement compares the demodulated -6 dBFS tone of the whole-modulator record with the
model at the same corner, codes (7 and 7), input, record length and start. Before the record the
bench makes its own short transistor runs: one step of both paths at the record's codes, the
tracking run of the input networks and the noise run for the clip. It builds the model from them
as the model bench does, runs it without noise from the reset (path A's first sample is CLK edge
3, 207.5 ns) over the same tone, and reads the same 512 samples the same way. The record never
sets a parameter of the model (R41). g, p and the DAC gain fitted from the record at its sampling
instants are printed beside the step's only as a check.

From the CI rehearsal above, codes 7 and 7:

| Corner | tone_error_db (at most 0.5) | Tone, record / model | First 64 bits equal | g, step / record (A) | p, step / record (A) | DAC gain, step / record (A) | Model runs / record, CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.042 | -6.00 / -5.95 dBFS | 100% | 0.4842 / 0.4839 | 0.9988 / 0.9991 | 0.4865 / 0.4870 | 222 / 3487 |
| ss_cold | 0.054 | -5.96 / -5.91 dBFS | 88% | 0.4843 / 0.4825 | 0.9967 / 0.9964 | 0.4848 / 0.4844 | 265 / 3832 |
| ss_hot | 0.041 | -6.00 / -5.96 dBFS | 97% | 0.4830 / 0.4821 | 0.9940 / 0.9940 | 0.4841 / 0.4841 | 248 / 3321 |
| ff_cold | 0.034 | -5.99 / -5.96 dBFS | 97% | 0.4856 / 0.4851 | 1.0029 / 1.0032 | 0.4897 / 0.4902 | 277 / 3758 |

model_agreement is met at every corner with 0.44 dB to spare, and the model's tone lies 0.03 to
0.05 dB above the record's at every corner. On path A the fit from the record lies within 0.4% of
the step's in g, 0.0004 in p and 0.12% in the DAC gain. The first 64 bits of the record equal
the model's noiseless bits at 88 to 100% with the model started from the reset at path A's first
sample, and no other alignment within four samples matches more (model_best_shift = 0 at every
corner), which checks the start. The model runs cost 222 to 277 CPU s a corner on top of the record.

A 512-sample record reads a tone to about 0.05 dB: the model itself read 0.48 to 0.59 dB for a
DAC gain 6% off over 8 start phases, against 0.51 dB on long records. The demodulated tone
depends on the ratio of the input gain to the DAC gain and hardly on g or p, which is why the
record fit is printed beside the step fit.

The bit density of the record is not a sign of an offset. The first records read 0.455 at tt and
0.463 at ff_cold, and the present circuit reads 0.496 to 0.520 (0.484 to 0.539 a path) at the four corners. The bandpass loop shapes no noise at
DC, where its noise transfer is (1 + p)/(1 + p - g), about 1.32, so the mean of a 512-sample
record is the slow part of the quantization pattern. The ideal model with no offset at all reads
0.404 to 0.596 over 20 start phases of the same tone, and with the DAC levels of the tt step
(a bit-independent charge of -3.5 mV a transfer) 0.443 to 0.557. The bench prints the model's
density beside the record's, at the same start.

The tone's third harmonic folds 34 kHz under the centre. In 512 samples it cannot be told from
the noise of its bin: the record and the model both read about -40 dBc there at tt, while the
tracking run puts it at about -80 dBc at -6 dBFS.

### Drift of the trimmed code over supply and temperature

A die is trimmed once, at production test at 27 C and 1.2 V, and keeps its codes over the whole
supply and temperature range. The model bench does the same. At a corner away from the test
condition it trims a die of that corner's process, with that corner's passives, at 27 C and 1.2 V,
and then steps those codes at its own corner, so trimmed_pole_low and trimmed_pole_high judge the
codes held from the test (R35). In `signoff sim signoff/trestle.toml model --corner
ff_cold,ss_cold,ss_hot` the ff die gets codes 6 and 6 (0.99643 and 0.99631 at the test
condition) and reads 0.99864 and 0.99843 at ff_cold. The ss die gets 7 and 7 (0.99818 and
0.99808) and reads 0.99670 and 0.99669 at ss_cold and 0.99398 and 0.99387 at ss_hot. From the
test condition the untrimmed pole at code 7 rises by 0.0022 to ff_cold and falls by 0.0015 to
ss_cold and by 0.0042 to ss_hot.

So the held codes stay in the window, but the margin at ff_cold depends on where the code lands.
An ff die whose pole at its code lies above about 0.9978 at test would leave the window there,
which stays on the pending list as review_pole_drift. What is left of the rise is mostly the
output stage's gain growing towards cold and the sampling phase, which has not quite settled at
27 C (`doc/failures/pole-drift-held-code.md`).

`make drift` takes the codes that the model bench picks at tt (6 and 6) to every locked and
crossed corner (`MODEL_CODES=6,6 signoff sim benches/crossed.toml model --samples 0`), which shows
how far the pole moves over the whole range. The table below was made on the OTA before its
cascode bias and output device changed, when the model bench still picked the stepped code nearest
0.995, and it has not been run again. Pole from the transistor step, SNDR and image rejection from
the model:

| Corner | Pole at code 6, A / B | Pole at code 7, A | sndr_peak_db | image_rejection_db | Noise estimate |
|---|---|---|---|---|---|
| tt | 0.9958 / 0.9958 | 1.0001 | 55.21 | 79.62 | -58.52 dBFS |
| ss_cold | 0.9952 / 0.9951 | 0.9995 | 51.63 | 69.73 | -59.76 dBFS |
| ss_hot | 0.9904 / 0.9903 | 0.9948 | 54.30 | 71.42 | -58.36 dBFS |
| ff_cold | **1.0001** / 0.9999 | 1.0044 | 55.19 | 78.06 | -58.93 dBFS |
| ss_cold_high | 0.9981 / 0.9981 | 1.0024 | 55.50 | 70.75 | -59.49 dBFS |
| ff_hot_low | **0.9589 / 0.9588** | 0.9636 | 50.54 | 68.14 | -57.74 dBFS |
| ff_cold_slow_rc | 0.9984 / 0.9982 | 1.0027 | 55.99 | 77.66 | -59.31 dBFS |
| ss_hot_fast_rc | **0.9866 / 0.9865** | 0.9913 | 53.41 | 70.21 | -57.54 dBFS |

On that OTA the untrimmed pole spans 0.964 (ff_hot_low) to 1.004 (ff_cold), 0.040 or about nine
codes, because the dummy input capacitors multiply the pull of the OTA's finite gain, which is lowest hot
and fast. The model's peak SNDR stays at or above 50.5 dB at every corner, because a leaky pole
raises the noise floor near the notch only a little. The dead zone grows with the leak: at
ff_hot_low a tone 5, 20 or 45 kHz above the centre is lost at -35 dBFS and below (at tt, -55,
-45 and -40 dBFS), while at ff_cold, where path A's pole lies above 1, no level down to -60 dBFS
is lost. The corners ran four at a time, 378 to 433 CPU s each.

### Production trim (`make trim`)

Each path's pole is trimmed once, at production test at 27 C and 1.2 V (VCM 0.6 V, VREFP and VREFN
0.25 V either side of it), from bitstreams captured at all 16 codes, and the die keeps those codes
over the whole supply and temperature range. At each code the tester sets both paths to that code, applies a +1 dBFS burst 1 kHz above the centre for
256 path samples, lets 256 path samples pass, and then captures 2^16 path samples of a -48 dBFS
tone 44.92 kHz above the centre and 2^12 path samples of a -6 dBFS tone 20 kHz above it, with
DOUT and DPHASE on every CLK edge. That is 8.8 ms a code and 141 ms a part. Until the control
logic drives DOUT, the tester takes DOUTA on the edges where DPHASE is high and DOUTB on the
others, which is the newest bit either way.

Demodulated, a path whose pole lies under 1 is a leaky integrator with a stable fixed point. Once
it has recovered from the burst it locks there, and its bits stop carrying the small tone. Above
1 the path is chaotic and the small tone comes through. For each path the procedure fits both
tones at that path's own sampling instants, calls a code dead when its small tone lies more than
10 dB under its level, and picks the highest dead code, the code whose pole lies nearest under 1.
The specification asks for the code with the lowest in-band noise that still recovers from
overload. Of the codes that recover into the locked state the highest has the least noise at the
notch, while the notch noise itself is too flat to choose among them once thermal noise is in
(R32 in `doc/design_review.rst`).

A capture is refused with a message that names the check:

| Check | Refused when |
|---|---|
| file | a field is missing, unreadable or of the wrong type |
| length | a code's row does not hold 140288 bits |
| segments, tones, clock | the sequence is not the one above, a missing overload segment among them |
| DPHASE | DPHASE is missing, held or does not alternate |
| B slot | the first bit is path B's |
| codes | a code is missing or captured twice |
| large tone | a path reads the -6 dBFS tone more than 1 dB off at any code (no tone, a wrong level, a stuck path) |
| bit density | a path's bit mean over the large tone of all codes exceeds 0.18, or fewer than 5% of its bits change at a code |
| trim span | code 0 is already alive or code 15 still dead, so the pole lies outside the span |
| alive under pick | more than one alive code lies under the pick |

The bit mean is taken over all codes together, because over 4096 samples a single code of a path
above 1 can hold a bias of 0.2 (`doc/failures/trim-bit-mean.md`).

The bit mean also follows a path's offset, by 0.0037 per mV of offset charge per transfer
(model). The dummy input capacitors carry their share of the OTA's input offset away each cycle,
so that offset reaches the state about 8.3 times over (sensitivity runs on the schematic at tt).
The circuit's path offset is about -3 mV nominal and 12.3 mV rms over mismatch: a sum over the
sensitivity of each device, matched by 11.6 mV over the 8 seeds of the step bench at tt with the
extracted OTA. The bias limit is set against that spread. The bit means of the spread lie at
-0.012 +/- 0.048, and the limit of 0.18 sits 3.5 sigma out, about one part in 1700
(`make offset-study`, 600 model parts; none refused). A capture biased by 0.2 is still refused.
The project row trim_every_seed holds every seed at tt to no refusal
(`doc/failures/trim-offset-refusal.md`).

The capture is an `.npz` file:

| Field | Type and shape | Contents |
|---|---|---|
| codes | int, (16,) | The code of each row, 0 to 15, each once |
| bits | uint8 0/1, (16, 140288) | DOUT on every CLK edge from the first burst sample, one row a code |
| dphase | uint8 0/1, (16, 140288) | DPHASE on the same edges, high on path A's bits; it must start high and alternate |
| segments | int, (4,) | 256, 256, 65536 and 4096 path samples: burst, settle, small tone, large tone |
| tone_offsets_hz | float, (3,) | 1000, 44920 and 20000 Hz above 4 MHz: burst, small, large |
| tone_levels_dbfs | float, (3,) | +1, -48 and -6 dBFS |
| clock_hz | float | 16e6 |
| packed_length | int, optional | When present, bits and dphase are stored with `np.packbits` along each row, and this is their length |
| note | string, optional | What made the file |

`make trim CAPTURE=part.npz` prints code_a and code_b and every code's small and large tone on
each path. Without CAPTURE it runs on `tests/cases/trim_part.npz`, a model part written by
`scripts/make_trim_case.py` whose poles cross 1 between codes 6 and 7 on path A and between 8 and
9 on path B, with -59 dBFS of noise, and it picks 6 and 8.

`make trim-study` runs the procedure on 500 model parts at each of three noise levels. The parts
draw the untrimmed pole at code 7 from 0.985 to 1.015, the LSB from 0.43 to 0.45%, both DAC levels
from 1.000 to 1.008, the clip from 1.5 to 2.1, the start states at random, and the burst at a
random phase on one part in three and at path A's or path B's worst phase on the others. From
`make trim-study` on the commit that wired the procedure into the model bench (model, one
process, while model bench runs shared the machine):

| Noise in band | Picks | In [0.99, 1.0] | Picked poles | At the highest code under 1 | Paths more than 0.005 apart | Refused | CPU s |
|---|---|---|---|---|---|---|---|
| -70 dBFS | 1000 | 99.6% | 0.99529 to 1.00005 | 98.8% | 0% | 0 | 109.6 |
| -65 dBFS | 1000 | 100% | 0.99524 to 0.99990 | 96.5% | 0% | 0 | 103.2 |
| -58 dBFS | 1000 | 100% | 0.99463 to 0.99984 | 86.2% | 0% | 0 | 110.3 |

That study ran with a bit-density limit of 0.1 and refused no part. A higher limit refuses no
capture that a lower one accepts, so its picks are those of the present limit of 0.18.

The four picks above 1 at -70 dBFS, up to 1.00005, are paths just above 1 that stayed trapped
near their repelling fixed point for the whole capture (R44). With more noise the lock breaks
more often at the code just under 1, so more picks land one code lower. The unit tests run a
24-part version of the study at -65 dBFS, which must put at least 95% of its picks in the window.

### Path poles and the trim (model bench)

The `model` bench steps both paths of the whole path circuit (clock generator, OTA, extracted
capacitor array and trim bank, switches, DAC and comparator) in one transient, at two input
amplitudes for each bit level, and fits s[m+1] = -p s[m] + g x[m] + c(v[m]) for each path. It
steps code 7 and the two codes guessed to lie on either side of 1, where the pick lands, and
draws each path's pole against code through them (`parameters.paths_by_code`). With the g, DAC
levels, input networks, clip and noise estimate of the same bench, that makes a model part with
a known pole at every code. The bench captures it at all 16 codes as a tester would, runs the
production trim on the capture, and steps the picked codes on the transistors. A pick on a code
not yet stepped is stepped, and the captures run again with that pole in the part, until the
pick lands on a stepped code. All of this runs at the test condition, 27 C and 1.2 V, with the
corner's process and passives (at tt that is the corner itself). The bench then steps the picked
codes and code 7 at its own corner, and builds the model there from those steps and its own
tracking and noise runs. pole_min and pole_max are the poles at the held codes at the bench's
corner, and test_pole_a and test_pole_b the poles at the same codes at the test condition. A
part that the trim refuses because its pole lies outside the span, or because its offset biases
its bits past the bit-density limit, would fail at test. The bench then goes on at the code whose
model pole lies highest under 1, or at the end code nearest 1, so that the rows judge the pole
that such a part is left with, and prints trim_refused = 1 with the refusal.

From the CI rehearsal above, with the OTA extracted and every path
started through `restart.path_start`. At ss_cold, ss_hot and ff_cold the codes were set at the
test condition and held; the transients and CPU time include the runs at the test condition:

| Run | p at code 7, A / B | Code A / B | p at the code, A / B | g, A / B | DAC gain / g, A | Transients | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.9988 / 0.9988 | 7 / 7 | 0.9988 / 0.9988 | 0.4842 / 0.4842 | 1.005 | 2 | 462 |
| ss_cold | 0.9967 / 0.9967 | 7 / 7 | 0.9967 / 0.9967 | 0.4843 / 0.4842 | 1.001 | 3 | 719 |
| ss_hot | 0.9940 / 0.9939 | 7 / 7 | 0.9940 / 0.9939 | 0.4830 / 0.4830 | 1.002 | 3 | 723 |
| ff_cold | 1.0029 / 1.0028 | 6 / 6 | 0.9986 / 0.9984 | 0.4856 / 0.4856 | 1.008 | 4 | 912 |
| tt, seed 1 | 0.9980 / 0.9960 | 7 / 7 | 0.9980 / 0.9960 | 0.4843 / 0.4836 | 1.005 | 2 | 453 |
| tt, seed 2 | 1.0000 / 0.9964 | 6 / 7 | 0.9956 / 0.9964 | 0.4846 / 0.4845 | 1.005 | 2 | 414 |
| tt, seed 3 | 0.9972 / 0.9991 | 7 / 7 | 0.9972 / 0.9991 | 0.4844 / 0.4833 | 1.005 | 2 | 410 |
| tt, seed 4 | 0.9990 / 0.9957 | 7 / 7 | 0.9990 / 0.9957 | 0.4845 / 0.4831 | 1.006 | 2 | 377 |
| tt, seed 5 | 0.9959 / 0.9985 | 7 / 7 | 0.9959 / 0.9985 | 0.4844 / 0.4845 | 1.006 | 2 | 390 |
| tt, seed 6 | 0.9990 / 0.9978 | 7 / 7 | 0.9990 / 0.9978 | 0.4842 / 0.4847 | 1.004 | 2 | 370 |
| tt, seed 7 | 1.0016 / 1.0013 | 6 / 6 | 0.9974 / 0.9970 | 0.4845 / 0.4853 | 1.005 | 2 | 362 |
| tt, seed 8 | 0.9991 / 1.0016 | 7 / 6 | 0.9991 / 0.9973 | 0.4842 / 0.4846 | 1.004 | 2 | 375 |

pole_low and pole_high are met over the 8 seeds at tt, which the rows judge: the trimmed poles
lie between 0.9956 and 0.9991. In every run the procedure picked, on each path, the highest code
whose stepped pole lies under 1, so the model
part and the transistors agree on the edge. The highest pick leaves 0.0009 to the window's edge.
A run steps code 7 and one code on the other side of 1, both paths in each transient, and one
more transient when the pick lands on a code not yet stepped. The gain ratio of the two paths
stays within 0.9972 to 1.0015 over the seeds. The untrimmed pole at code 7 spans 0.9939 (ss_hot)
to 1.0029 (ff_cold).

The trim span covers corners and mismatch with codes to spare. Over the 16 path samples of
the 8 seeds at tt, the pole at code 7 has a standard deviation of 0.0020, so 3 sigma is 0.0059.
One code moves the pole by 0.39 to 0.48% (lsb_pct of the same runs, from the two stepped codes).
The lowest untrimmed pole at a locked corner, 0.9939 at ss_hot, less 3 sigma is 0.9880, which
code 8 brings into the window. The highest, 1.0029 at ff_cold, plus 3 sigma is 1.0088, which
code 4 brings back. At the crossed corner ff_hot_low the pole at code 7 was 0.9738 on the
schematic OTA before the resize (not rerun since), and less 3 sigma it would need code 13. So
codes 0 to 3, 14 and 15 are spare.

The DAC gain sits 0.1 to 0.8% above g, the bit-locked charge that the step fit now separates
from g.

Block figures that no row judges, from `signoff sim signoff/trestle.toml BENCH --corner CORNER`
on this commit's circuits (trim bank and capacitor array extracted, the rest schematic), except
where a column says otherwise:

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Worst branch switch R x C over the signal range, 3-sigma Vt (budget 1 ns at ss_cold) | 0.25 ns | 0.74 ns | 0.51 ns | 0.14 ns | switches |
| Trim LSB / largest step, % of C3 (budget 0.5 / 0.6) | 0.431 / 0.449 | 0.431 / 0.431 | 0.431 / 0.431 | 0.431 / 0.474 | trimbank |
| Trim span, % of C3 | 6.50 | 6.43 | 6.43 | 6.59 | trimbank |
| Ideal-OTA pole at code 7 | 1.0009 | 1.0007 | 1.0007 | 1.0010 | trimbank |
| Clock non-overlap gap / sampling-edge skew / power | 2.20 ns / 15.1 ps / 10.9 uW | 2.82 ns / 29.2 ps / 8.7 uW | 3.74 ns / 26.1 ps / 8.7 uW | 1.38 ns / 10.2 ps / 13.5 uW | clockgen (CI rehearsal) |
| Comparator decision delay at 1 to 2 mV | 0.73 ns | 1.26 ns | 1.19 ns | 0.47 ns | comparator |
| Path pole at codes 0 / 7 / 15 (first drawn OTA, extracted) | 0.968 / 0.9979 / 1.032 | 0.968 / 0.9985 / 1.033 | 0.963 / 0.9926 / 1.027 | 0.971 / 1.0018 / 1.037 | path_step |
| Code whose pole lies nearest 0.995, and the pole there | 6, 0.9936 | 6, 0.9942 | 8, 0.9969 | 5, 0.9930 | path_step |
| Path g / DAC gain at code 7 | 0.4834 / 0.4857 | 0.4845 / 0.4852 | 0.4826 / 0.4836 | 0.4849 / 0.4895 | path_step |
| OTA supply current | 49.7 uA | 46.0 uA | 47.1 uA | 52.9 uA | ota (CI rehearsal) |
| Settling, swap case / DAC case | 33.9 / 30.3 ns | 34.6 / 39.6 ns | 38.1 / 40.8 ns | 30.1 / 17.7 ns | settle (CI rehearsal) |
| Narrowest phase pulse after a release 0.2 ns before a CLK edge | 59.2 ns | 58.4 ns | 57.2 ns | 60.5 ns | startup (CI rehearsal) |

The comparator figures are from the schematic with the comparator latches reset by RSTN. The
step bench (`path_step`) figures are from `signoff sim signoff/trestle.toml path_step --corner
tt,ss_cold,ss_hot,ff_cold` on the resized OTA extracted from its first layout, before the
phase lines were taken off the CMFB, with every path's
outputs, virtual grounds and CMFB node given a defined start (see "Starting the
switched-capacitor loops" below). It steps path A alone, with an idle path B on the other
phases, and reads the code off the fitted pole against code. The resized and drawn OTA
raised the untrimmed pole by 0.0015 to 0.0047 against the schematic OTA before the resize
(0.9874 to 0.9971 at code 7 in the same bench), and at ff_cold it now lies just above 1.0, so
codes 5 to 8 are picked. The step bench was not rerun on the present OTA; the model bench of the
CI rehearsal above has the present figures (0.9939 to 1.0029 at code 7 over the four corners).

The settle bench starts the path from a zero state and checks it
(settle_start_state), and takes the worst of two cases: the state swapped between +0.48 and
-0.48 V with the DAC still, and the state cycling with the DAC moving C1's bottom plate.

The 512-sample SNDR reading is biased both ways. A shaped-noise record reads several dB high
against a long record (the ideal loop read 36.5 to 54.4 dB, median 41.3 dB, over 20 start
phases, against about 50 dB on 16k samples), while white noise reads 1.8 dB low in power and its
median SNDR 2.6 dB high (`tests/test_spectrum.py`). So a reading near 40 dB at tt is consistent
with a loop near 50 dB, and the 45 dB row belongs to the model on long records.

### Mismatch

`make mc CORNER=ss_cold` ran the whole modulator over 8 fixed mismatch seeds at ss_cold
(`benches/mc.toml`, rows main_mismatch and path_swing_mismatch, outside CI) on the OTA before its
cascode bias and output device changed, extracted from its layout like every other drawn cell.
It has not been run again on the present OTA. It took 2843 to 3222 CPU s a run with
9 runs sharing the 8 cores, and 1 of the 9 runs restarted once from a checkpoint:

| Seed | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| SNDR, dB (at least 30) | 35.77 | 38.03 | 37.51 | 35.54 | 37.04 | 37.47 | 38.43 | 36.63 | 37.11 |
| Headroom, V (at least 0.15) | 0.324 | 0.323 | 0.328 | 0.327 | 0.322 | 0.318 | 0.315 | 0.315 | 0.330 |

Both rows are met, with the worst seed at 35.5 dB and 0.315 V. The spread of 2.9 dB over the seeds
is within the scatter of a 512-sample reading (see above). The same run on the schematic OTA
before the phase-margin resize gave 35.90 to 39.29 dB and 0.307 to 0.324 V.

The blocks that mismatch moves most were run over the same 8 seeds at ss_cold:

| Figure | Range over 8 seeds | Run |
|---|---|---|
| Output common mode after start-up (startup row, at most 25 mV) | 6.1 to 19.8 mV | `startup`, OTA before the resize |
| The same | 2.4 to 19.9 mV | `startup`, OTA layout before the cascode bias changed, extracted |
| OTA output common-mode error (row ota_cm_mismatch, within 25 mV) | -5.5 to +11.2 mV | `ota`, resized schematic OTA |
| The same | -14.4 to +8.1 mV | `ota`, present OTA extracted (-2.7 to +11.4 mV before the cascode bias changed) |
| Settling (row settling_mismatch, at most 40.5 ns) | 37.9 to 40.7 ns | `settle`, resized schematic OTA |
| The same | 39.4 to 41.6 ns | `settle`, present OTA extracted (39.9 to 41.1 ns before the cascode bias changed) |

The project holds the transfer at ss_cold to 40.5 ns over the seeds, 10% inside the 45 ns row.
On the schematic one seed misses that by 0.2 ns, and with the present OTA extracted one seed misses
it by 1.1 ns (`doc/failures/settle-mismatch-seed.md`). The row is on the pending list.

### Starting the switched-capacitor loops

In a static phase the switched-capacitor common-mode loop of a path has no DC level: its CMFB
node, the virtual grounds and the outputs hang on capacitors. ngspice then found the railed
solution or none, and the repaired OTA stopped the whole-modulator record at ss_hot and the
step bench at three corners at their first operating point. Every bench that starts a path from
its operating point now sets the path's outputs to VCM and its virtual grounds and CMFB node to
VCMI through `.ic` (`restart.path_start` in the modulator bench). ngspice holds those nodes for
the operating point only. The ota_recover bench covers the start that this leaves out, a CMFB
node at a rail (`doc/failures/ota-static-operating-point.md`).

### Crossed corners

`make crossed` runs each block's short bench once at four crossings of the specification's ranges
that the locked corners leave out (`benches/crossed.toml`, outside CI). It was run on the repaired
schematic OTA before its phase-margin resize, with the extracted capacitor array and trim bank,
before the settle bench was given its start state. The path step row is from a rerun of that
bench with the defined start of the switched-capacitor loops, on the same OTA. The OTA gain,
phase margin and settling at ff_hot_low and the OTA rows at ss_hot_fast_rc are from the present
OTA, extracted (see below):

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_high | ss, 1.32 V, -40 C, slow passives |
| ff_hot_low | ff, 1.08 V, 85 C, fast passives |
| ff_cold_slow_rc | ff, 1.32 V, -40 C, slow passives |
| ss_hot_fast_rc | ss, 1.08 V, 85 C, fast passives |

| Figure | ss_cold_high | ff_hot_low | ff_cold_slow_rc | ss_hot_fast_rc | Bench |
|---|---|---|---|---|---|
| OTA gain, dB | 69.7 | 58.9 | 70.0 | 61.1 | ota |
| OTA phase margin, deg (at least 60) | 71.5 | 63.2 | 71.5 | 63.9 | ota |
| Settling, ns (at most 45) | 38.0 | 34.8 | 40.4 | 32.7 | settle |
| Output common mode after start-up, mV (at most 25) | 11.5 | 6.6 | 11.1 | 7.6 | startup |
| reset_ok / narrowest phase after a release near a CLK edge, ns | 1 / 59.9 | 1 / 58.8 | 1 / 60.5 | 1 / 57.2 | startup |
| Worst switch R x C, ns | 0.27 | 0.23 | 0.17 | 0.42 | switches |
| Trim LSB / largest step, % of C3 | 0.431 / 0.431 | 0.431 / 0.474 | 0.431 / 0.431 | 0.431 / 0.474 | trimbank |
| Non-overlap gap, ns / skew, ps / strobe after P2 off, ps | 1.75 / 14.1 / 93.8 | 2.49 / 16.6 / 81.2 | 1.38 / 10.2 / 52.1 | 3.74 / 26.1 / 173.3 | clockgen |
| Comparator decision delay at 1 to 2 mV, ns | 0.69 | 0.74 | 0.47 | 1.19 | comparator |
| Path pole at codes 0 / 7 / 15 | 0.967 / 0.9966 / 1.031 | 0.946 / 0.9738 / 1.006 | 0.967 / 0.9969 / 1.031 | 0.961 / 0.9910 / 1.025 | path_step |
| Code that brings the pole into [0.99, 1.0], and the pole there | 7, 0.9966 | 12, 0.9937 | 7, 0.9969 | 8, 0.9953 | path_step |

One block missed in that run. The OTA's phase margin fell under 60 degrees hot with fast
passives, where the Miller capacitor and nulling resistor are small while the output stage has
its least gm. On the present OTA, extracted, the ota and settle benches read at the fast, hot
crossings and at ss_hot_fast_rc (`signoff sim signoff/trestle.toml ota --corner ff_cold --at
temp=85 --at vdd=1.08 --at vcm=0.54 --at vrefp=0.79 --at vrefn=0.29`, the same at 1.32 V, and
`signoff sim benches/crossed.toml ota --corner ss_hot_fast_rc`):

| Corner | OTA gain | Phase margin | Settling (at most 45 ns) |
|---|---|---|---|
| ff_hot_low (ff, 1.08 V, 85 C, fast passives) | 58.9 dB | 63.2 deg | 34.8 ns |
| ff_hot_high (ff, 1.32 V, 85 C, fast passives) | 61.0 dB | 62.9 deg | 32.6 ns |
| ss_hot_fast_rc | 61.1 dB | 63.9 deg | not rerun |

Both fast, hot crossings depend on the first stage's headroom. XN and XP sit at the output
device's gate, and with too little voltage there the cascodes fall into triode, load XN and XP
and pull the non-dominant pole down, so the transfer rang and settled in 47.8 ns at ff_hot_low.
A lower cascode bias, a shorter output device and a shorter nulling resistor took that out
(`doc/failures/ota-settling-ff-hot.md`). The project rows settling_ff_hot_low and
settling_ff_hot_high hold the settling row at both crossings in CI. In the
first run of `make crossed` the path step bench also stopped at its operating point at three of
the four crossings. With the defined start of the switched-capacitor loops it ran at all four
(the row above). At ff_hot_low the untrimmed pole is 0.974, lower than at any locked corner, and
code 12 brings it into the window.

## Core layout

`make core` runs `layout/core.py`, which draws the capacitor array, the trim bank and the OTA of
one path from the kit's PCells (cmim, rhigh, rppd, nmos, pmos, ptap1, ntap1, via_stack) and writes
`build/gds/caparray.gds`, `build/gds/trimbank.gds` and `build/gds/ota.gds`. `signoff/core.toml`
checks the three cells with the kit's DRC deck, LVS and extraction, and runs the ota bench on the
extracted OTA with the drawn capacitor array and trim bank as its load. `signoff/trestle.toml`
simulates all three extracted cells in every bench.

![Capacitor array and trim bank (top), OTA (bottom)](doc/core_layout.png)

The picture is drawn by `scripts/plot_layout.py` from the GDS.

### Capacitor array

The 16 places of a 4 x 4 core hold the 14 units of C1, C2 and C3 (1, 4 and 2 units of 7 x 7 um
a half) and the two small centre units of C3, inside a ring of 20 dummies. Rows are listed from
the bottom:

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 | C3P centre unit | C2P | C2N | C3P |
| 2 | C2N | C1P | C3N | C2P |
| 1 | C2P | C3N | C1N | C2N |
| 0 | C3P | C2N | C2P | C3N centre unit |

Every capacitor is point symmetric about the centre of the core, and C2P and C2N have one unit in
every row and every column. C1 has one unit a half, so C1P and C1N form a symmetric pair, as do
the two centre units. The schematic had two full-size dummies in the core; their places now hold
the centre units, so the schematic lists 20 dummies.

Each top plate leaves its unit by the same TopMetal1 stub, north across the whole row channel,
and lands on that row's Metal4 bus for its net, which runs east to a Metal5 riser. Each bottom
plate drops through a via stack at its west edge onto that row's Metal2 bus for its net, under
the row's own plates, and the buses run west to Metal3 risers. No bottom-plate wire crosses a
top-plate wire, and Metal5 guards on VSS line both sides of every row channel. A coupling from one
capacitor's bottom plate into another's top plate moves the pole like a change of C2, and the
largest one left is 0.24 fF (C2BP to C2TN). The dummies' plates form one Metal5 ring on VSS with
a ptap1 tie, and each dummy's top plate reaches the ring by the same stub as a core unit.

### Trim bank

The 16 NMOS and 10 PMOS of one half sit in two rows, each device at its own x, with a Metal3 track
a net in the channel between the rows. Sources and drains rise on Metal2 and gates on Metal4, so
no riser crosses another. The seven MIMs sit east of the rows, with their bottom plates dropped
to their tracks and their top plates on one TopMetal1 bus (B). TopMetal1 must be 1.64 um wide, so
every trim MIM carries about 0.26 fF of its own pad over its bottom plate. The bit 2 and bit 3
MIMs are therefore 1.22 um (1.29 um before drawing), and the larger bit 1 MIM is 1.465 um.

### OTA

The script reads the OTA's instances from `circuit/ota.spice` and draws every device from the
w, l and ng given there, so a size change needs no edit in the layout. Every finger is an ng = 1
device in a slot of its own, except that two fingers of one device may overlap on a common drain
strip (a pair). The main NMOS row faces the main PMOS row across a channel of Metal3 tracks. The
channel holds two bands: the lower one for nets with a terminal in the NMOS row, the upper one
for nets with a terminal in the PMOS row or on a MIM. Sources and drains rise on Metal2 and gates
on Metal4, and a riser never leaves the band of its own row, so no riser meets another. A net
with terminals on both sides has a track in each band and one vertical jumper between them, at
a column the script checks to be free. Nets whose spans do not overlap share a track.

The first stage keeps out of that channel, because XN and XP are where wiring capacitance costs
the most phase margin. The cascodes, the output sinks and the nulling resistors stand in the
NMOS row with their XN and XP terminals facing down, and the input pair, the common-mode pair
and the common-mode tail source stand in an island row below them, drains facing up. Between the
two lies a short channel that holds only XN and XP, 3.6 um apart. Risers into it come down on
Metal2 from the NMOS row and up on Metal4 from the island, so the two sides never meet where they
pass each other's track. The island's other nets leave
on a channel under it and climb on Metal5 to the main channel at gaps between NMOS slots, as near
as possible to the rest of the net. On a 0.5 um finger a gate contact and a Metal4 stack on the
same end of the finger are too close for Metal2 spacing, so where both ends are taken the gate
rises on Metal2 from a Metal1-to-Metal2 contact and the source on Metal4.

The matched devices form groups whose fingers are mirror symmetric about the group's centre,
with one dummy of the same size at each end, tied on all terminals to the group's rail so that
LVS drops it. Pairs are named as such:

| Group | Row | Fingers (west half) | Rail |
|---|---|---|---|
| PMOS mirror on IBIAS | PMOS | XMT, XMB1 interleaved, XMB0 and XMB3 at the centre | VDD |
| Reference | PMOS | XMR, own NWell on NR | NR |
| Output sources | PMOS | XM7P and XM7N pairs alternating | VDD |
| Cascode bias | NMOS | XMBN, XMBC, no dummies | |
| First-stage sinks | NMOS | XM3, XM4, XMB2 interleaved | VSS |
| Cascodes | NMOS | XMC3 pair, XMC4 pair, XMC3, XMC4 | VSS |
| Output sinks | NMOS | XM6P, XM6N (AB BA) | VSS |
| Input pair | island | XM1 pair, XM2 pair (AB BA), own NWell on TAIL | TAIL |
| Common-mode pair | island | XM9, XM10P, XM10N, XM9, own NWell on CTAIL | CTAIL |
| Common-mode tail | island | XMTC | VDD |

Where every finger of a group but the dummies has the same gate net, a Metal1 bar joins the gate
contacts and only the middle finger rises to its track. XMTC left the IBIAS mirror for the island
because CTAIL across the cell cost the common-mode loop about 2 degrees, so it is no longer
interleaved with XMB0, and XMBC left the cascode group to keep XN and XP short. The common-mode
loop absorbs an error in XMTC's current, and XMBC only sets the cascode gates. Mismatch has not
been simulated on this layout.

Each main NWell has an ntap1 at both ends and a row of ntap1 along its far edge, and each island
well has the taps at its ends only. Rows of ptap1 run along the south edge of the NMOS row outside
the island, and every NMOS group has a ptap1 at each end. The rppd common-mode resistor stands
among the switches, and the MIMs sit in a tier above the PMOS row, from the output sources east,
the Miller capacitors first. Each plate drops on a Metal5 leg to its upper-band track at a gap
between two PMOS slots, and each top plate leaves south on TopMetal1 to a TopVia1 below its own
bottom plate. Every port is labelled on a Metal3 track.

The track order keeps the sensitive nets apart: XN, XP, OUTN, OUTP, MZN and MZP get an empty track
on each side where another net runs beside them, OUTN and OUTP keep three tracks between them, and
the cascode sources (S3N, S3P) never run beside the bias lines NB, NC and NBX. The kit's deck grows
nBuLay under every NWell and joins it to each ntap1's own, which left notches narrower than 1 um
(NBL.a), so one nBuLay box covers each well. The pmos PCell leaves 0.24 um between the pSD of
neighbouring fingers (pSD.b wants 0.31 um), so one pSD box covers the fingers of each PMOS group.

### Results

From `signoff run signoff/core.toml -j 2` on this machine (DRC on one thread):

| Cell | Size | Area | DRC | LVS | Extracted wiring |
|---|---|---|---|---|---|
| caparray | 76.4 x 90.4 um | 6910 um2 | no errors | match | 203 fF |
| trimbank | 75.0 x 23.3 um | 1745 um2 | no errors | match | 101 fF |
| ota | 323.5 x 81.6 um | 26385 um2 | no errors | match | 639 fF |

Block figures at tt from `signoff sim signoff/trestle.toml BENCH --corner tt`, on the schematic
as it was before drawing (with its estimated wire loads) and on the extracted cells:

| Figure | Schematic | Extracted | Bench |
|---|---|---|---|
| Trim LSB / largest / smallest step, % of C3 | 0.440 / 0.441 / 0.439 | 0.431 / 0.449 / 0.430 | trimbank |
| Trim span, % of C3 | 6.60 | 6.50 | trimbank |
| Trim capacitance at codes 0 / 7 / 15 | 4.30 / 9.03 / 14.43 fF | 4.82 / 9.52 / 14.89 fF | trimbank |
| C2 / C3 of one half | 298.4 / 153.6 fF | 300.5 / 155.0 fF | trimbank |
| Ideal-OTA pole at code 7 | 1.0022 | 1.0009 | trimbank |
| C1 / C2 seen from the top plate | 74.6 / 298.5 fF | 75.3 / 300.6 fF | switches |
| Worst branch R x C | 0.246 ns | 0.248 ns | switches |
| Phase-line load P1 / P2 | 43.2 / 65.0 fF | 43.8 / 64.8 fF | switches |

With the extracted cells the trimbank bench gives steps of 0.416% to 0.431% of C3 at ss_cold and
0.431% to 0.474% at ff_cold.

The OTA figures below come from the extracted OTA, with the drawn capacitor array and trim bank
as its load, in the ota bench of `signoff sim signoff/trestle.toml ota` on the present OTA. The
schematic column reran the same decks in ngspice with the schematic OTA put back in place of
the extracted one, so both columns see the same load. core_ota_phase_margin is
met at every corner. The layout costs about 2 degrees against the schematic at every corner;
at ss_cold the common-mode loop in the transfer phase falls from 78.4 to 72.1 degrees and
becomes the lowest loop (`doc/failures/ota-layout-wiring.md` tells how the layout got there):

| Corner | Phase margin, extracted | Lowest loop | Schematic OTA | Lost to layout |
|---|---|---|---|---|
| tt | 67.2 deg | common mode, sampling | 69.0 deg | 1.8 deg |
| ss_cold | 72.1 deg | common mode, transfer | 74.3 deg | 2.2 deg |
| ss_hot | 68.2 deg | common mode, sampling | 70.0 deg | 1.8 deg |
| ff_cold | 66.1 deg | common mode, sampling | 67.8 deg | 1.7 deg |

The extracted wiring capacitance of the nets that set the margin, each the sum of the wiring
capacitors on that net in the same run:

| Net | Wiring capacitance |
|---|---|
| XN / XP | 9.6 / 9.9 fF |
| OUTP / OUTN | 25.0 / 20.8 fF |
| INP / INN | 20.4 / 22.2 fF |
| XN to XP (mutual) | 1.6 fF |
| INP to INN (mutual) | 1.4 fF |
| Phase lines P1, P1N, P2, P2N to SCP, SCN, CMC, CMG | 0.35 fF in all, the largest 0.10 fF (P2N to CMC) |

The outputs differ by 4 fF, mostly because OUTN takes the track nearest each row and OUTP the
one four tracks further out.

The switched-capacitor CMFB keeps its charge on SCP, SCN, CMC and CMG, which float for part of
every cycle, so a phase line that couples into them moves the output common mode by about 20 mV
per fF. The CMFB's NMOS switches therefore take P1, P2 and P2N from Metal2 buses under the
switch row, and no gate riser of a phase line stands among the CMFB's wires; the jumpers of
those nets keep 3 um from every phase-line wire, and their tracks are never a phase line's
neighbours. The first drawn OTA had 8.3 fF from the phase lines to these nets and SOP and SON,
and its common mode sat about 31 mV high in the clocked benches
(`doc/failures/ota-layout-clock-coupling.md`); the present one has 1.0 fF, 0.35 fF of it to the
four charge-holding nets.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 16 MHz CMOS clock, rising edges time the sampling |
| RSTN | in | Reset, low active; while low path A is in its sampling phase, and path A takes the first sample after release (release while CLK is low) |
| INP, INN | in | Analog input, 1 Vpp differential full scale around VCM |
| VCM, VREFP, VREFN | in | References from the bench through a real source impedance (VREFP and VREFN 0.25 V either side of VCM) |
| IBIAS | in | 1 uA bias current into the macro |
| TA3..TA0, TB3..TB0 | in | Pole trim codes of paths A and B (nominal code 7) |
| DOUTA, DOUTB | out | Path bits, each held for one path period |
| DPHASE | out | High while path A's bit is the newest, from the divider itself |

The interleaved output DOUT and the overload flag OVL belong to the control logic, which is not
built yet.

## Using it

The project needs the `signoff` command (the sign-off tool installed on this machine), ngspice 45,
the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list `signoff/pending`, which `make check` prints.

| Command | What it does |
|---|---|
| `make typ` | The whole modulator at tt (512 samples through signoff), the path step bench and the trim bank bench, each printing its figures |
| `make typ-long` | After `make typ`: the 4096-sample record at tt outside signoff (about 3.5 CPU hours) |
| `make check` | Unit tests of the measurement code, `make core`, then `signoff run` on `signoff/trestle.toml` and `signoff/core.toml`, then the pending list |
| `make core` | The capacitor array and trim bank as GDS in `build/gds`, drawn by `layout/core.py` with the layout interpreter (`LAYOUT_PYTHON`, by default `build/layout-venv/bin/python`, a venv of `$PYTHON_EXE` with gdstk that `.ci/run` makes) |
| `make tables` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the four corners into `build/tables` |
| `make corners` | The whole modulator at every corner |
| `make blocks` | Every block bench at one corner (`make blocks CORNER=ss_cold`) |
| `make segment-check` | After `make typ`: the 512-sample tt record once in one piece and once restarted at every checkpoint, compared bit by bit |
| `make mc CORNER=ss_cold` | The whole modulator over 8 fixed mismatch seeds at one corner (`benches/mc.toml`, about 3.5 CPU hours in all, run on 8 cores) |
| `make crossed` | Each block's short bench once at four crossed corners (`benches/crossed.toml`), outside CI |
| `make model CORNER=ss_cold` | The model bench at one corner without mismatch seeds: the path steps, the tracking and noise runs, then the model's figures, with its log |
| `make drift` | The codes picked at tt, stepped and modelled at every locked and crossed corner, outside CI |
| `make trim CAPTURE=part.npz` | The production trim on a capture of both paths at all 16 codes: both codes and every code's tone levels, or the check that refused the capture (without CAPTURE, on the committed model part `tests/cases/trim_part.npz`) |
| `make trim-study` | The production trim on 500 model parts at each of -70, -65 and -58 dBFS of noise, outside CI (about 330 CPU s) |
| `make offset-study` | How a path's offset biases its bits over the large tone, and the share of the circuit's offset spread (-3 mV +/- 12.3 mV rms a path) that the bit-density limit refuses, on 600 model parts, outside CI (about 36 CPU s) |
| `make datasheet` | Not built yet; it stops with a message and is listed in `signoff/pending` |

The test command of CI is `make check`; `.ci/run` installs what it needs first.

## Measurement code

`trestle/` holds the measurement code, tested in `tests/`. `spectrum.sndr` fits and subtracts the
tone at its known frequency and reads the in-band noise from a 4-term Blackman-Harris periodogram
of the residual. A 100 kHz band over 512 samples holds only a few bins, so a reading on such a
record scatters by several dB: the test over 20 start phases of the ideal loop prints the spread.
`stepfit.fit_path` fits g, p and a level for each bit (the DAC gain) to the states read just
before successive sampling edges, in the circuit's own signs, and `stepfit` also draws the pole
against code through the stepped codes. `waves` reads ngspice output, the interleaved bits in DPHASE order, the
headroom and the power, in which a pin that takes power back counts as zero. `loop` is the ideal
two-path loop in the circuit's sign (s[m+1] = -p s[m] + g x[m] + g v[m]).
`restart` places the checkpoints of the whole-modulator record, reads the node voltages written
there, shifts the sources of a restarted run and joins the pieces of the record.

`model` is the behavioural model of the two paths, each s[m+1] = -p s[m] + g (x + a3 x^3) +
g d(v) v + n with v = sign(s), a DAC level d for each bit, the input network's complex gain H at
the tone, a clip at the OTA's output range and a seeded noise record; it runs many records at
once and reads the SNDR sweep and the image rejection. `pathstep` steps both paths in one
transient (the model and modulator benches share it), `tracking` measures both input networks,
`noise` makes the noise estimate and the OTA's output range, and `parameters` turns those runs
into the model's parameters. `agreement` reads the whole-modulator record against the model and
fits g, p and the DAC levels from the record at its sampling instants. `bench` reads a command
bench's corner and its CPU time. `trim` is the production trim: it reads and checks a capture,
fits the small and large tones at each path's own sampling instants and picks the codes, and it
makes model captures, one part at a time for the model bench or many parts side by side for the
study. `tests/test_model.py`
holds the model's known answers: the ideal loop's SQNR, image rejection against 20 log10(2/e)
for a gain or phase mismatch e in both orders of the paths, a leaky pole raising the notch
floor, g and p fitted back, a known third harmonic, a DAC gain 6% off, the clip after an
overload burst, and garbled parameter sets.

## Simulation time

A 5 us slice of the whole modulator at ss_hot took 441 CPU s with the first clock generator and
330 CPU s with the present one (`MODULATOR_STOP=5e-6 signoff sim signoff/trestle.toml modulator
--corner ss_hot`, with other runs on the machine; both with the default reltol). The 34 us
record (2 us of start-up and 512 output samples) runs with reltol = 5e-4. With the repaired OTA
and comparator it took 2843 to 3222 CPU s a seed in `make mc` on the OTA before its last change,
and it takes 3321 to 3832 CPU s a corner in the CI rehearsal, where four records and the model bench share the 8 cores, more than the 30
CPU minutes aimed at. The modulator bench
prints its own CPU time as cpu_s, and the bench allows 90 minutes.

ngspice can lose a long record to a NaN solution, which it then reuses at every smaller step
until it stops with "timestep too small" (`doc/failures/modulator-slow-corner-timestep.md`). So
the bench writes every node voltage at a checkpoint every 16 CLK periods (1 us), and a run that
stops is continued from its last good checkpoint by a new ngspice run whose sources are shifted
in time and whose nodes start there through `.ic`. The segment after that checkpoint runs with
reltol = 2.5e-4 (then 1e-4), and the record goes on with 5e-4. The bench prints the number of
ngspice runs and restarts, and where each restart came from. On the schematic at tt, `make
segment-check` gave the same 512 bits from the record in one piece (1582 CPU s) and from the
record restarted at all 33 checkpoints (1633 CPU s), with the path outputs at most 207 uV apart.

The 4096-sample record of `make typ-long` would take about 3.5 CPU hours at tt and has not been
run yet; it stands in `signoff/pending`.

The model bench steps both paths two to four times, runs the tracking and noise decks (about
55 and 20 CPU s at tt), the model captures of the production trim (16 codes of both paths side
by side, about 140k path samples each, a few seconds a capture) and the model (a few seconds for
41 levels of 2^16 samples, run side by side), 362 to 912 CPU s a run in the CI rehearsal with
the machine full (the held corners also run at the test condition), and the planted trim fault
392 CPU s at tt and 735 to 751 CPU s at the held corners. `make drift` takes about 370 to 460
CPU s a corner for its two steps. The modulator bench adds one step of
both paths, the tracking run and the noise run before its record, 222 to 277 CPU s.
