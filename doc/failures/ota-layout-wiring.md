# OTA layout: wiring capacitance takes the phase margin

The first drawn OTA gave every net its own Metal3 track at a 0.6 um pitch, 33 tracks in one channel, in an order that put the two nets of each differential pair side by side. Extraction gave 28 fF from INP to INN, 31 fF from S3N to S3P, 19 fF from XN to XP and 17 fF from OUTP to CMC (on the P side only), and the ota bench of `signoff/core.toml` read 54.8 degrees at tt and 53.3 degrees at ff_cold in the sampling phase, against 63.9 degrees at tt for the schematic OTA under the same drawn load. Widening the pitch to 0.9 um and to 1.3 um moved the margin by less than a degree, because the risers across the taller channel added what the tracks lost.

The second layout packed nets whose spans do not overlap onto one track (17 tracks), kept the nets of a differential pair off neighbouring tracks where their spans overlap, and gave the first-stage and output nets the first tracks, next to the NMOS row. That cut XN and XP to 33 and 35 fF in all and gave 56.6 degrees at tt and 55.1 degrees at ff_cold, which is still short of 60. In a run with the OTA's wiring capacitors removed from the extracted netlist (devices kept) the margin at tt was 62.8 degrees, and removing only the capacitors on XN and XP gave back about 5 degrees, so the first-stage outputs were where the next layout had to save.

## Fix: a compact layout with the first stage in an island

Folding the row so that NMOS and PMOS groups face each other across one channel (two bands of tracks, one per row, joined by one jumper per net) made the cell shorter but hardly changed the margin: 56.4 degrees at ff_cold, with 24 fF on XN and 26 fF on XP. A track and a jumper across the whole channel stay long for every net that has terminals in both rows. Removing only the wiring capacitors on XN and XP from that extraction gave back 4.7 degrees at ff_cold, so we took the first stage out of the main channel. The cascodes, the output sinks and the nulling resistors now face the input pair, the common-mode pair and its tail source across a short channel that holds only XN and XP. The island's other nets leave on a channel under it. That cut XN and XP to 14 fF each.

Three more things then showed up in the ota bench, each found by removing one net's wiring capacitors from the extracted netlist at ff_cold. CTAIL ran across the cell from XMTC in the IBIAS mirror and cost the common-mode loop about 2 degrees, so XMTC moved into the island. IBIAS's wiring cost the common-mode loop 4 degrees, much of it where the 24 gate risers of XM7 crossed both output tracks; every group whose fingers share one gate net now joins the contacts with a Metal1 bar and sends one riser, which gave back 2 of them. The 3.5 fF from XN to XP was worth 1.2 degrees in the differential loop. Pairs of fingers that share their drain strip in the input pair, the cascodes and the output sources, XN and XP 3.6 um apart, and OUTN and OUTP three tracks apart gave the final figures.

Before the resized OTA below was merged, `signoff run signoff/core.toml -j 2` gave these figures, with the schematic column from the same decks rerun in ngspice with the schematic OTA in place of the extracted one:

| Corner | Extracted OTA | Schematic OTA | Lowest loop |
|---|---|---|---|
| tt | 61.8 deg | 64.0 deg | differential, sampling |
| ss_cold | 69.7 deg | 71.5 deg | common mode, sampling |
| ss_hot | 62.8 deg | 65.0 deg | differential, sampling |
| ff_cold | 60.5 deg | 62.4 deg | differential, sampling |

XN and XP carry 11.0 and 10.8 fF of wiring, OUTP and OUTN 25.1 and 21.0 fF, and the mutual capacitance is 2.0 fF from XN to XP and 1.2 fF from INP to INN. The OTA is 323.2 x 82.4 um (26615 um2, against 30427 um2 for the row), with 654 fF of wiring in all against 857 fF. The margin at ff_cold was 0.5 degrees above the limit.

## After the resized OTA: XN and XP risers on different metals

The resized OTA (shorter output sinks and nulling resistors, larger dummy input capacitors) drew with no edit, but DRC then found 0.2 um of Metal2 between XP and XN (M2.b). The shorter nulling resistor put its XP end inside the first-stage channel, so its riser down to XP ran beside a riser from the island up to XN. A riser from either side passes the other side's track there, so the two sides now use different metals: Metal2 from the NMOS row (the output sinks' gates included) and Metal4 from the island. This also cut the mutual capacitance from XN to XP to 1.6 fF.

From `signoff run signoff/core.toml -j 2` on the merge with the resized OTA, with the schematic column made as above:

| Corner | Extracted OTA | Schematic OTA | Lowest loop |
|---|---|---|---|
| tt | 66.3 deg | 68.1 deg | common mode, sampling |
| ss_cold | 70.9 deg | 74.4 deg | common mode, transfer |
| ss_hot | 66.7 deg | 68.6 deg | common mode, sampling |
| ff_cold | 65.7 deg | 67.5 deg | common mode, sampling |

At ss_cold the common-mode loop in the transfer phase loses 7.8 degrees to the layout (78.7 to 70.9), more than any other loop, and is the one to look at next. XN and XP carry 10.0 and 10.1 fF, OUTP and OUTN 25.3 and 21.2 fF, and INP and INN 20.0 and 21.9 fF with 1.2 fF between them. The OTA is 330.1 x 86.2 um (28441 um2) with 659 fF of wiring.
