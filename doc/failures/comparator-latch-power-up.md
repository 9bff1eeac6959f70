# Comparator: output latch undefined in reset

The NOR latch that holds each comparator's bit had no reset. It powered up with Q and QB both near 0.62 V and stayed there until the first strobe, so during reset the DAC of each path had all four reference switches partly on, shorting VREFP to VREFN through them. RSTN now clears the latch to Q low through a third input of the Q gate, with matching dummies on the QB side so that both sides still carry the same load. The startup bench reads every latch output within 0.02 mV of a rail during reset. The decision delay at ss_cold went from 1.18 to 1.26 ns (comparator bench, schematic), because the Q pull-up is now three devices in series.
