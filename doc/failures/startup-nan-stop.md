# Startup bench stops at ss_cold once the capacitor cells change

With the capacitor array and trim bank extracted from their layouts, the startup deck stopped at ss_cold with "Timestep too small ... trouble with node vdd" at 0.96 us, during the supply ramp. The schematic without the estimated wire loads stopped too, at 1.09 us, while the schematic with them had run through. This is the NaN stop of the whole-modulator record (see the note on that bench): the circuit is not at fault, and any small change of the netlist moves the stop to another instant or removes it. The startup deck is only 4.1 us long and has no restart, so we gave it the tolerance that the kit's MOS models usually need on this machine (gear with reltol = 1e-4, as in the trimbank and switches decks). With it the deck ran through at every corner on the extracted cells. A 2e-4 tolerance also ran through at ss_cold, so this is a change of step sequence, not a cure, and a later netlist change can bring the stop back.
