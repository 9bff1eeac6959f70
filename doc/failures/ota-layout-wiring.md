# OTA layout: wiring capacitance takes the phase margin

The first drawn OTA gave every net its own Metal3 track at a 0.6 um pitch, 33 tracks in one channel, in an order that put the two nets of each differential pair side by side. Extraction gave 28 fF from INP to INN, 31 fF from S3N to S3P, 19 fF from XN to XP and 17 fF from OUTP to CMC (on the P side only), and the ota bench of `signoff/core.toml` read 54.8 degrees at tt and 53.3 degrees at ff_cold in the sampling phase, against 63.9 degrees at tt for the schematic OTA under the same drawn load. Widening the pitch to 0.9 um and to 1.3 um moved the margin by less than a degree, because the risers across the taller channel added what the tracks lost.

The second layout packed nets whose spans do not overlap onto one track (17 tracks), kept the nets of a differential pair off neighbouring tracks where their spans overlap, and gave the first-stage and output nets the first tracks, next to the NMOS row. That cut XN and XP to 33 and 35 fF in all and gave 56.6 degrees at tt and 55.1 degrees at ff_cold, which is still short of 60. In a run with the OTA's wiring capacitors removed from the extracted netlist (devices kept) the margin at tt was 62.8 degrees, and removing only the capacitors on XN and XP gave back about 5 degrees, so the first-stage outputs were where the next layout had to save.

## Fix: a compact layout with the first stage in an island

Folding the row so that NMOS and PMOS groups face each other across one channel (two bands of tracks, one per row, joined by one jumper per net) made the cell shorter but hardly changed the margin: 56.4 degrees at ff_cold, with 24 fF on XN and 26 fF on XP. A track and a jumper across the whole channel stay long for every net that has terminals in both rows. Removing only the wiring capacitors on XN and XP from that extraction gave back 4.7 degrees at ff_cold, so we took the first stage out of the main channel. The cascodes, the output sinks and the nulling resistors now face the input pair, the common-mode pair and its tail source across a short channel that holds only XN and XP. The island's other nets leave on a channel under it. That cut XN and XP to 14 fF each.

Three more things then showed up in the ota bench, each found by removing one net's wiring capacitors from the extracted netlist at ff_cold. CTAIL ran across the cell from XMTC in the IBIAS mirror and cost the common-mode loop about 2 degrees, so XMTC moved into the island. IBIAS's wiring cost the common-mode loop 4 degrees, much of it where the 24 gate risers of XM7 crossed both output tracks; every group whose fingers share one gate net now joins the contacts with a Metal1 bar and sends one riser, which gave back 2 of them. The 3.5 fF from XN to XP was worth 1.2 degrees in the differential loop. Pairs of fingers that share their drain strip in the input pair, the cascodes and the output sources, XN and XP 3.6 um apart, and OUTN and OUTP three tracks apart gave the final figures.

From `signoff run signoff/core.toml -j 2` on the commit that closes this note, with the schematic column from the same decks rerun in ngspice with the schematic OTA in place of the extracted one:

| Corner | Extracted OTA | Schematic OTA | Lowest loop |
|---|---|---|---|
| tt | 61.8 deg | 64.0 deg | differential, sampling |
| ss_cold | 69.7 deg | 71.5 deg | common mode, sampling |
| ss_hot | 62.8 deg | 65.0 deg | differential, sampling |
| ff_cold | 60.5 deg | 62.4 deg | differential, sampling |

XN and XP carry 11.0 and 10.8 fF of wiring, OUTP and OUTN 25.1 and 21.0 fF, and the mutual capacitance is 2.0 fF from XN to XP and 1.2 fF from INP to INN. The OTA is 323.2 x 82.4 um (26615 um2, against 30427 um2 for the row), with 654 fF of wiring in all against 857 fF. The margin at ff_cold is 0.5 degrees above the limit, so a size change in the OTA should be followed by a rerun of this configuration.
