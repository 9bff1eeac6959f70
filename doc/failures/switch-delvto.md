# Switches: threshold shifts passed on the instance line were ignored

The first threshold-shift sweep passed delvto on the kit transistor's instance line, and the on-resistance came out the same for shifts of 0, 0.1 and 0.3 V. The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits do not declare delvto, so ngspice drops it without a warning, and their inner PSP instance has it fixed at 0. The switches bench now sets the shift on the inner device with `alter @n.<path>.nsg13_lv_nmos[delvto]` (and nsg13_lv_pmos) after the first operating point, which does move the resistance (a 1/0.13 um NMOS at ss_cold goes from 22 kohm to 297 kohm for 0.1 V).
