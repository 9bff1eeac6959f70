# Trim bank: heavy upper bits once drawn

A trim MIM of 1.29 um is narrower than the 1.64 um minimum of TopMetal1 (TM1.a), so the drawn top plate is a 1.64 um pad that overhangs the MIM onto its own Metal5 bottom plate, and its stub to B crosses the 0.6 um Metal5 enclosure. Extraction gives about 0.26 fF from B to every bottom plate. In bits 0 and 1 this cancels, because each swaps one MIM for another with the same pad. Bits 2 and 3 switch plain MIMs and came out 0.28 and 0.53 fF heavy, so the step from code 3 to 4 (and 11 to 12) reached 0.599% of C3 at tt on the extracted cells, at the edge of the 0.6% budget. We shrank the bit 2 and bit 3 MIMs from 1.29 to 1.22 um and the larger bit 1 MIM from 1.475 to 1.465 um. The extracted trimbank bench then gives steps of 0.430% to 0.449% of C3 at tt, 0.416% to 0.431% at ss_cold and 0.431% to 0.474% at ff_cold (with the final capacitor array). The schematic alone no longer holds these weights (its smallest step is 0.29%), because the pad capacitance exists only in the layout.
