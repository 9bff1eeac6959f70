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

Every figure below is from transistor-level SPICE on this machine with ngspice 45. The OTA, the
capacitor array and the trim bank of the paths are simulated as extracted from their layouts
(capacitance only) in every bench, except where a figure says "schematic". Every other cell is
the schematic with junction areas and estimated wire loads. No figure comes from the model of
errors and noise, which is not built yet. Each figure names the bench that made it.

The rows of the specification and of the project, from `.ci/run` with an empty HOME on a clean
clone of the commit that drew the OTA with its phase lines kept off the CMFB (`signoff run
signoff/trestle.toml`, the CI rehearsal). Later commits change documents and `signoff/pending`
only:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| main_typical, main_corners: in-band SNDR, -6 dBFS tone, 512 samples | at least 30 dB | 39.83 | 35.77 | 42.30 | 40.01 | modulator |
| Demodulated tone (tone_dbfs) | -6 dBFS applied | -5.98 | -5.94 | -6.00 | -5.99 | modulator |
| path_swing: least distance of a path output from a rail | at least 0.15 V | 0.367 | 0.324 | 0.322 | 0.416 | modulator |
| power: supply, references and IBIAS | at most 150 uW at tt | 132.8 | | |  | modulator |
| ota_gain: OTA DC gain under the path load | at least 50 dB | 66.3 | 65.4 | 62.9 | 69.0 | ota |
| ota_phase_margin: lowest of four loops | at least 60 deg | 66.4 | 72.2 | 66.8 | 65.9 | ota |
| settling: worst of four transfers to 0.1% | at most 45 ns | 34.1 | 40.0 | 38.0 | 30.2 | settle |
| startup: output common mode 3 us after the supply ramp | at most 25 mV | 4.7 | 3.6 | 2.0 | 9.9 | startup |
| pole_low, pole_high: trimmed pole, both paths (8 seeds at tt) | 0.99 to 1.0 | 0.9931 to 0.9971 | 0.9951 | 0.9947 | 0.9954 | model |
| ota_cm_recovery: common mode back within 10 mV after the CMFB node is railed | at most 2000 ns | 1397 | 1397 | 1272 | 1397 | ota_recover |
| startup_reset: divider reset from the wrong state, path A first | 1 | 1 | 1 | 1 | 1 | startup |
| latch_reset: comparator latch outputs from their rails in reset | at most 60 mV | 0.013 | 0.012 | 0.012 | 0.014 | startup |
| strobe_after_transfer: strobe after the transfer switches are off | at least 0 ps | 93 | 197 | 173 | 52 | clockgen |
| settle_start_state: path state before the settle kick | at most 50 mV | 1.3 | 1.8 | 1.4 | 0.9 | settle |
| ota_cm_mismatch: OTA common-mode error, 8 seeds | within 25 mV | | -2.7 to +11.4 | | | ota |
| settling_mismatch: settling, 8 seeds | at most 40.5 ns | | **39.9 to 41.1** | | | settle |

That run ended SIGNOFF OPEN for `signoff/trestle.toml` and SIGNOFF PASS for `signoff/core.toml`.
Every row that the transistors decide was met except settling_mismatch, which is on the pending
list after three recorded attempts (`doc/failures/settle-mismatch-seed.md`). The rows of the
model and of the control logic were not measured, because neither is built yet. The OTA is
simulated as extracted from its layout in every bench. The startup and ota_cm_recovery rows
failed in the rehearsal before, when the first drawn OTA coupled its phase lines into the
floating nodes of its switched-capacitor CMFB (`doc/failures/ota-layout-clock-coupling.md`).

The four modulator records ran with no restart and took 3224, 3114, 3164 and 3508 CPU s (tt,
ss_cold, ss_hot, ff_cold), and the rehearsal took 4532 s wall. Both are over the 30 CPU minutes
and 75 minutes aimed at. For part of that time other jobs shared the machine (the crossed-corner
ota bench over 8 seeds at two corners, then unit tests and logic simulations on one core). The
same record took 2843 to 3222 CPU s a seed in `make mc` with 9 runs on the 8 cores. Power at the
other corners, which no row judges, was 109.8 uW at ss_cold, 112.3 uW at ss_hot and 157.0 uW
at ff_cold (1.32 V).

![Output spectrum at tt](doc/spectrum_tt.png)

The spectrum above is a 512-sample record of an earlier CI rehearsal at tt, before the repairs of this
section, drawn by `scripts/plot_spectrum.py` from the bits that the modulator bench saved.

### Path poles and the trim (model bench)

The `model` bench steps both paths of the whole path circuit (clock generator, OTA, extracted
capacitor array and trim bank, switches, DAC and comparator) in one transient, at two input
amplitudes for each bit level, and fits s[m+1] = -p s[m] + g x[m] + c(v[m]) for each path. It
steps the codes around the window [0.99, 1.0], picks the code whose pole lies nearest 0.995 and
confirms that code with its own step. The production trim from captured bitstreams will replace
this pick. From the CI rehearsal:

| Run | p at code 7, A / B | Code A / B | p at the code, A / B | g, A / B | DAC gain / g, A | CPU s |
|---|---|---|---|---|---|---|
| tt | 1.0001 / 1.0002 | 6 / 6 | 0.9958 / 0.9958 | 0.4844 / 0.4845 | 1.005 | 540 |
| ss_cold | 0.9995 / 0.9995 | 6 / 6 | 0.9952 / 0.9951 | 0.4854 / 0.4854 | 1.001 | 688 |
| ss_hot | 0.9948 / 0.9947 | 7 / 7 | 0.9948 / 0.9947 | 0.4836 / 0.4836 | 1.002 | 518 |
| ff_cold | 1.0044 / 1.0042 | 5 / 5 | 0.9957 / 0.9954 | 0.4861 / 0.4861 | 1.008 | 534 |
| tt, seed 1 | 0.9993 / 0.9970 | 6 / 7 | 0.9948 / 0.9970 | 0.4848 / 0.4838 | 1.005 | 702 |
| tt, seed 2 | 1.0016 / 0.9977 | 5 / 6 | 0.9931 / 0.9931 | 0.4851 / 0.4848 | 1.005 | 704 |
| tt, seed 3 | 0.9986 / 1.0004 | 6 / 6 | 0.9943 / 0.9959 | 0.4848 / 0.4836 | 1.005 | 698 |
| tt, seed 4 | 1.0005 / 0.9971 | 6 / 7 | 0.9960 / 0.9971 | 0.4849 / 0.4837 | 1.006 | 725 |
| tt, seed 5 | 0.9971 / 1.0001 | 7 / 6 | 0.9971 / 0.9958 | 0.4848 / 0.4851 | 1.006 | 719 |
| tt, seed 6 | 1.0001 / 0.9993 | 6 / 6 | 0.9956 / 0.9950 | 0.4844 / 0.4852 | 1.004 | 760 |
| tt, seed 7 | 1.0029 / 1.0026 | 5 / 5 | 0.9942 / 0.9939 | 0.4848 / 0.4856 | 1.004 | 584 |
| tt, seed 8 | 1.0006 / 1.0032 | 6 / 5 | 0.9963 / 0.9945 | 0.4846 / 0.4852 | 1.004 | 567 |

This is from the CI rehearsal, with the OTA extracted and every path started through
`restart.path_start`. pole_low and pole_high are met over the 8 seeds at tt, which the rows
judge: the trimmed poles lie between 0.9931 and 0.9971. The gain ratio of the two paths stays
within 0.9975 to 1.0016 over the seeds. The untrimmed pole at code 7 spans 0.9947 (ss_hot) to
1.0044 (ff_cold). That is about 0.0023 higher at every corner than in the rehearsal before, whose
drawn OTA coupled its phase lines into the CMFB and ran its output common mode about 30 mV high
in the clocked benches. We have not checked that this is what moved the pole.

The trim span covers corners and mismatch with codes to spare. Over the 16 path samples of
the 8 seeds at tt, the pole at code 7 has a standard deviation of 0.0020, so 3 sigma is 0.0061.
One code moves the pole by 0.426 to 0.446% (lsb_pct of the same runs). The lowest untrimmed pole
at a locked corner, 0.9947 at ss_hot, less 3 sigma is 0.9886, which code 8 brings into the
window. The highest, 1.0044 at ff_cold, plus 3 sigma is 1.0105, which code 4 brings back. At the
crossed corner ff_hot_low the pole at code 7 was 0.9738 on the schematic OTA before the resize
(not rerun since), and less 3 sigma it would need code 13. So codes 0 to 3, 14 and 15 are spare.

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
| Settling, swap case / DAC case | 34.1 / 28.9 ns | 37.8 / 40.0 ns | 30.5 / 38.0 ns | 30.2 / 17.8 ns | settle (CI rehearsal) |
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
codes 5 to 8 are picked. The step bench was not rerun on the present layout; the model bench of
the CI rehearsal above has the present figures, about 0.0023 higher at code 7.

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
(`benches/mc.toml`, rows main_mismatch and path_swing_mismatch, outside CI) on the present OTA,
extracted from its layout like every other drawn cell. It took 2843 to 3222 CPU s a run with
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
| The same | 2.4 to 19.9 mV | `startup`, present OTA layout extracted |
| OTA output common-mode error (row ota_cm_mismatch, within 25 mV) | -5.5 to +11.2 mV | `ota`, resized schematic OTA |
| The same | -2.7 to +11.4 mV | `ota`, resized OTA extracted (CI rehearsal; -3.2 to +8.7 mV on the first layout) |
| Settling (row settling_mismatch, at most 40.5 ns) | 37.9 to 40.7 ns | `settle`, resized schematic OTA |
| The same | 39.9 to 41.1 ns | `settle`, resized OTA extracted |

The project holds the transfer at ss_cold to 40.5 ns over the seeds, 10% inside the 45 ns row.
On the schematic one seed misses that by 0.2 ns, and with the extracted OTA three seeds miss it
by up to 0.6 ns (`doc/failures/settle-mismatch-seed.md`). The row is on the pending list.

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
bench with the defined start of the switched-capacitor loops, on the same OTA, and the ota bench
was run again on the resized OTA (see below):

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_high | ss, 1.32 V, -40 C, slow passives |
| ff_hot_low | ff, 1.08 V, 85 C, fast passives |
| ff_cold_slow_rc | ff, 1.32 V, -40 C, slow passives |
| ss_hot_fast_rc | ss, 1.08 V, 85 C, fast passives |

| Figure | ss_cold_high | ff_hot_low | ff_cold_slow_rc | ss_hot_fast_rc | Bench |
|---|---|---|---|---|---|
| OTA gain, dB | 69.7 | 58.2 | 70.0 | 64.3 | ota |
| OTA phase margin, deg (at least 60) | 71.5 | **51.9** | 71.5 | **57.9** | ota |
| Settling, ns (at most 45) | 38.0 | 42.0 | 40.4 | 32.7 | settle |
| Output common mode after start-up, mV (at most 25) | 11.5 | 6.6 | 11.1 | 7.6 | startup |
| reset_ok / narrowest phase after a release near a CLK edge, ns | 1 / 59.9 | 1 / 58.8 | 1 / 60.5 | 1 / 57.2 | startup |
| Worst switch R x C, ns | 0.27 | 0.23 | 0.17 | 0.42 | switches |
| Trim LSB / largest step, % of C3 | 0.431 / 0.431 | 0.431 / 0.474 | 0.431 / 0.431 | 0.431 / 0.474 | trimbank |
| Non-overlap gap, ns / skew, ps / strobe after P2 off, ps | 1.75 / 14.1 / 93.8 | 2.49 / 16.6 / 81.2 | 1.38 / 10.2 / 52.1 | 3.74 / 26.1 / 173.3 | clockgen |
| Comparator decision delay at 1 to 2 mV, ns | 0.69 | 0.74 | 0.47 | 1.19 | comparator |
| Path pole at codes 0 / 7 / 15 | 0.967 / 0.9966 / 1.031 | 0.946 / 0.9738 / 1.006 | 0.967 / 0.9969 / 1.031 | 0.961 / 0.9910 / 1.025 | path_step |
| Code that brings the pole into [0.99, 1.0], and the pole there | 7, 0.9966 | 12, 0.9937 | 7, 0.9969 | 8, 0.9953 | path_step |

One block missed. The OTA's phase margin fell under 60 degrees hot with fast passives, where the
Miller capacitor and nulling resistor are small while the output stage has its least gm. The
resized OTA (`doc/failures/ota-margin-resize.md`) reads, in `signoff sim benches/crossed.toml ota
--corner ff_hot_low,ss_hot_fast_rc`:

| Corner | Phase margin, schematic | Phase margin, extracted | Lowest loop, extracted |
|---|---|---|---|
| ff_hot_low | 61.3 deg | 58.2 deg | differential, sampling |
| ss_hot_fast_rc | 64.4 deg | 62.4 deg | common mode, sampling |

So ss_hot_fast_rc is mended, while the drawn OTA still misses at ff_hot_low by 1.8 degrees. That
case is listed in `signoff/pending` and described in `doc/failures/crossed-corners.md`. In the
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
| ota | 330.1 x 82.6 um | 27253 um2 | no errors | match | 643 fF |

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
as its load, in the ota bench of `signoff run signoff/core.toml -j 2` on this commit. The
schematic column reran the decks of the run before the last layout change in ngspice with the
schematic OTA put back in place of the extracted one; the schematic, the bench and the drawn
load have not changed since, so both columns see the same load. core_ota_phase_margin is
met at every corner. The layout costs about 2 degrees against the schematic at every corner;
at ss_cold the common-mode loop in the transfer phase falls from 78.7 to 72.2 degrees and
becomes the lowest loop (`doc/failures/ota-layout-wiring.md` tells how the layout got there):

| Corner | Phase margin, extracted | Lowest loop | Schematic OTA | Lost to layout |
|---|---|---|---|---|
| tt | 66.4 deg | common mode, sampling | 68.1 deg | 1.7 deg |
| ss_cold | 72.2 deg | common mode, transfer | 74.4 deg | 2.2 deg |
| ss_hot | 66.8 deg | common mode, sampling | 68.6 deg | 1.8 deg |
| ff_cold | 65.9 deg | common mode, sampling | 67.5 deg | 1.6 deg |

The extracted wiring capacitance of the nets that set the margin, each the sum of the wiring
capacitors on that net in the same run:

| Net | Wiring capacitance |
|---|---|
| XN / XP | 10.0 / 10.1 fF |
| OUTP / OUTN | 24.8 / 20.8 fF |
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
| `make model`, `make trim`, `make datasheet` | Not built yet; each stops with a message and is listed in `signoff/pending` |

The test command of CI is `make check`; `.ci/run` installs what it needs first.

## Measurement code

`trestle/` holds the measurement code, tested in `tests/`. `spectrum.sndr` fits and subtracts the
tone at its known frequency and reads the in-band noise from a 4-term Blackman-Harris periodogram
of the residual. A 100 kHz band over 512 samples holds only a few bins, so a reading on such a
record scatters by several dB: the test over 20 start phases of the ideal loop prints the spread.
`stepfit.fit_path` fits g, p and a level for each bit (the DAC gain) to the states read just
before successive sampling edges, in the circuit's own signs, and `stepfit` also holds the code
picks of the model bench. `waves` reads ngspice output, the interleaved bits in DPHASE order, the
headroom and the power, in which a pin that takes power back counts as zero. `loop` is the ideal
two-path loop in the circuit's sign (s[m+1] = -p s[m] + g x[m] + g v[m]).
`restart` places the checkpoints of the whole-modulator record, reads the node voltages written
there, shifts the sources of a restarted run and joins the pieces of the record.

## Simulation time

A 5 us slice of the whole modulator at ss_hot took 441 CPU s with the first clock generator and
330 CPU s with the present one (`MODULATOR_STOP=5e-6 signoff sim signoff/trestle.toml modulator
--corner ss_hot`, with other runs on the machine; both with the default reltol). The 34 us
record (2 us of start-up and 512 output samples) runs with reltol = 5e-4. With the repaired OTA
and comparator it takes 2843 to 3222 CPU s a seed in `make mc` and 3114 to 3508 CPU s a corner
in the CI rehearsal, where four records and the model bench share the 8 cores, more than the 30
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
