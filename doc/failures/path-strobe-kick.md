# Comparator strobe inside the transfer phase

The first path_step run at tt fitted p = 0.937 at the nominal trim code, where the trim bank
bench and the OTA gain predicted about 0.995. The path output lost about 20 mV of a 0.45 V state
between the end of the transfer and the middle of the sampling phase, and only when the comparator
was connected. The strobe rose straight from CLK, about 0.3 ns before PA2 fell, so the
comparator's kick reached the virtual ground while C1 and C2 were still on it, and the charge it
moved left with them when PA2 opened. That is a bit-dependent charge error, which the step fit reads
as a pole error. The strobe now also waits for PA2N (PB2N for path B), so it rises after the
transfer switches have opened. With the fix the state moved 1.1 mV (0.2%) over the same interval.
