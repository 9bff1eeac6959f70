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
s[m+1] = -p s[m] - g (x[m] - v[m]) with v = sign(s), g = C1/C3 = 0.5 and p = C2/C3 - 1 = 1.
The plan of record and its review are in `doc/design_review.rst`; the blocks are described in
the comments of their SPICE files under `circuit/`.

## Results

Every figure below is from the schematic (transistor-level SPICE with junction areas and estimated
wire loads). Nothing is drawn or extracted yet, and no figure comes from the model, which is not
built yet. Each figure names the bench that made it; the runs are `signoff run
signoff/trestle.toml` (CI) and `signoff sim` of one bench, on this machine with ngspice 45.

RESULTS_TABLE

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
| `make typ` | The whole modulator at tt (512 samples through signoff), the path step bench, the trim bank bench, then the 4096-sample record at tt outside signoff |
| `make check` | Unit tests of the measurement code, then `signoff run signoff/trestle.toml`, then the pending list |
| `make tables` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the four corners into `build/tables` |
| `make corners` | The whole modulator at every corner |
| `make blocks` | Every block bench at one corner (`make blocks CORNER=ss_cold`) |
| `make mc` | The path step bench over 8 mismatch seeds (`make mc CORNER=ss_cold`) |
| `make model`, `make trim`, `make core`, `make datasheet` | Not built yet; each stops with a message and is listed in `signoff/pending` |

The test command of CI is `make check`; `.ci/run` installs what it needs first.

## Measurement code

`trestle/` holds the measurement code, tested in `tests/`. `spectrum.sndr` fits and subtracts the
tone at its known frequency and reads the in-band noise from a 4-term Blackman-Harris periodogram
of the residual. A 100 kHz band over 512 samples holds only a few bins, so a reading on such a
record scatters by several dB: the test over 20 start phases of the ideal loop prints the spread.
`stepfit.fit_path` fits g and p to the states at the ends of successive transfers, and `waves`
reads ngspice output, the interleaved bits in DPHASE order, the headroom and the power.

## Simulation time

A 5 us slice of the whole modulator at ss_hot took 441 CPU s with the first clock generator and
330 CPU s with the present one (`MODULATOR_STOP=5e-6 signoff sim signoff/trestle.toml modulator
--corner ss_hot`, with other runs on the machine). The 34 us record (2 us of start-up and 512
output samples) therefore takes about half an hour a corner, more than the 25 CPU minutes planned,
and its bench allows 60 minutes. The modulator bench prints its own CPU time as cpu_s. The
4096-sample record of `make typ-long` would take about 3.5 CPU hours at tt and has not been run
yet; it stands in `signoff/pending`.
