# OTA: first-stage sinks out-ran the tail

In the first cut the first-stage sinks (XM3, XM4) were single 4.4 um devices mirrored from a 0.8 um diode, and the tail was two fingers of 7 um mirrored from a 1 um diode. Narrow-width effects made the sinks take about 7 uA each against 7 uA of tail current per side, so both first-stage outputs fell to 0.14 V and both outputs went to VDD with the CMFB at the end of its range. We now draw every mirror as whole fingers of its own reference device (1 um PMOS, 2 um NMOS), so the ratios hold over corners and the common-mode pair only has to trim a few percent.
