# OTA layout: wiring capacitance takes the phase margin

The first drawn OTA gave every net its own Metal3 track at a 0.6 um pitch, 33 tracks in one channel, in an order that put the two nets of each differential pair side by side. Extraction gave 28 fF from INP to INN, 31 fF from S3N to S3P, 19 fF from XN to XP and 17 fF from OUTP to CMC (on the P side only), and the ota bench of `signoff/core.toml` read 54.8 degrees at tt and 53.3 degrees at ff_cold in the sampling phase, against 63.9 degrees at tt for the schematic OTA under the same drawn load. Widening the pitch to 0.9 um and to 1.3 um moved the margin by less than a degree, because the risers across the taller channel added what the tracks lost.

We now pack nets whose spans do not overlap onto one track (17 tracks), keep the nets of a differential pair off neighbouring tracks where their spans overlap, and give the first-stage and output nets the first tracks, next to the NMOS row. That cut XN and XP to 33 and 35 fF in all and gave 56.6 degrees at tt and 55.1 degrees at ff_cold, which is still short of 60. In a run with the OTA's wiring capacitors removed from the extracted netlist (devices kept) the margin at tt was 62.8 degrees, and removing only the capacitors on XN and XP gave back about 5 degrees, so the first-stage outputs are where the next layout has to save. The row stays open.
