# Clock generator: non-overlap gap too short

The busy delay in the first cut was four minimum inverters with 0.5 um channels, and the bench measured a least gap of 1.07 ns at tt. Gate delays at ff_cold are well under those at tt, so the gap would have fallen below the 1 ns that the switches need at that corner. We lengthened the channels of the busy delay to 1 um, which gave 2.27 ns at tt and keeps the sampling edge itself unchanged, because the busy delay only holds back the rising phase.
