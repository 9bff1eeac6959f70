# Modulator bench drove the tone 6 dB low

The first complete whole-modulator run at tt read tone_dbfs = -12.3 against the -6 dBFS that the
bench claimed to apply. The deck took 0.25 V as the differential peak of a full-scale sine, while
full scale is 1 Vpp differential, a 0.5 V peak, so the tone went in at -12 dBFS. The ideal loop in
Python reads -6.0 dBFS for a -6 dBFS input, which ruled out the circuit. The bench now scales the
tone from a 0.5 V differential peak. The in-band SNDR of that run (32.3 dB) was of a -12 dBFS tone.
