# OTA: static output common-mode error in the whole circuit

The first cut left the path outputs 25 to 26 mV below VCM at ss_hot and ff_cold in the startup bench, about 15 mV lower in the sampling phase than in the transfer phase, while the OTA's own bench read -7 to -12 mV (and +6 mV at ss_cold). Three causes added up. XSW9 and XSW11 left their channel charge on the floating CMC node at the end of P2, and the 0.5 um CMFB switches were large next to the 17 fF and 26 fF capacitors. XM9 (3 um) against XM10P and XM10N (5.2 um together) gave the near-weak-inversion pair an offset that grows with absolute temperature, and the first-stage current balance moved with the corner because XMB1 and the sinks saw other drain voltages than the tail. We added a dummy on CMC driven by P2N (XSW13), cut the CMFB switches to 0.2 um, put the input-device replica XMR in the reference branch and self-biased cascodes on the sinks, drew XM9 as two fingers 13% wider than XM10 to cancel the remaining switch charge, and lengthened the nulling resistors to keep the margin, which brought the startup error to 6.0 mV at tt and 8.2 mV at ff_cold. Half-size dummies on the CS bottom plates driven by P1N were tried and rejected, because XSW10 sends most of its charge into VCMI and the dummies pulled the common mode about 25 mV low. The skew was dropped when the common-mode pair was redrawn with equal widths (see ota-cm-mismatch.md), which leaves the clocked loop about 9 mV low at ss_cold.
