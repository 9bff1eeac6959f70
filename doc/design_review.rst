Design review
=============

The plan of trestle-if was reviewed before the first circuit by reading, hand calculation,
runs of the loop equation in Python and short ngspice runs on the kit's models. Each finding
below has a failing case, a severity, the fix that went into the design, and the test or run
that covers it. Where that test belongs to a part that is not built yet, the row says so and the
part stands in ``signoff/pending``. R16 and R17 came from a second reading of the plan and the
specification, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Choosing the trim code by the lowest noise over the whole 100 kHz band lets idle-tone
       pattern noise pick codes from p = 0.97 to 1.0, so 7% to 56% of picks miss the
       [0.99, 1.0] window.
     - high
     - The procedure reads noise within 5 kHz of the notch, steps one code down from its
       minimum and checks overload recovery.
     - Known-answer tests of the trim procedure in ``tests/test_trim.py`` (the rule of R32),
       with the known code near both ends of the span in both orders of the paths; the pole_low
       and pole_high rows at the codes that the procedure picks in the ``model`` bench.
   * - R2
     - Two 5 ns switches in series with C1 and a 5 ns OTA need about 70 ns to reach 0.1%,
       against 45 ns.
     - high
     - Each branch's series switch resistance times its capacitor is at most 1 ns at ss_cold,
       and the transfer-phase GBW is at least 120 MHz.
     - ``settle`` deck with the real switch, DAC and trim cells at every corner, printing each
       branch's residual; ``switches`` deck for the branch time constants.
   * - R3
     - In the sampling phase C3 alone feeds back (0.83) into the C2 load, so an OTA sized for
       transfer has 26 to 40 degrees of margin and C2 samples a ringing output.
     - high
     - A dummy capacitor of about C1 + C2 is switched onto each OTA input during sampling.
     - ``ota`` deck prints the margin of the differential and common-mode loops in both phase
       configurations; ``path_step`` clocks both phases.
   * - R4
     - A short record reads SNDR anywhere from 3 to 80 dB depending on window and start
       state.
     - high
     - The tone is fitted and subtracted at its known frequency and the in-band noise read
       from a 4-term Blackman-Harris periodogram of the residual; the transistor rows hold
       30 dB on 512 samples.
     - ``tests/test_spectrum.py``: 20 start phases of the ideal loop (spread printed), a
       halved tone, known noise, garbled records.
   * - R5
     - The CPU time of the whole-circuit run and the model bench was underestimated.
     - medium
     - Three trim codes in one ngspice session, a 5 us slice timed at ss_hot before the record
       length was fixed, the model fault aimed at sndr_peak.
     - The ``modulator`` bench prints its CPU time (about 2340 CPU s a corner with four runs on
       the machine, over the 25 minutes planned; its limit is 90 minutes); the slice timing is
       in the README. The ``model`` bench steps both paths in one transient and one ngspice
       session, three or four transients a run, and prints cpu_s: 330 to 530 CPU s a run.
   * - R6
     - The noise estimate counted C1 alone; C2 and the OTA noise sampled on C2 raise it to
       about -65 dBFS.
     - low
     - The model prints each contribution. With the dummy input capacitors counted (R34) the
       estimate is -58.5 dBFS at tt.
     - ``noise`` and ``model`` print noise_estimate_dbfs with each part at every corner.
   * - R7
     - Two minimum MIMs in series give 0.71% of C3, above the 0.5% LSB.
     - low
     - The two small bits swap a 1.145 um MIM square for a 1.32 or 1.475 um one, so their
       weight is the difference; bits 2 and 3 switch 1.29 um squares. No capacitor is in series
       with another, and an unselected plate goes to VSS. The LSB is 0.44% of C3.
     - ``trimbank`` deck prints the LSB and every step.
   * - R8
     - At ss_cold every device at mid-rail is near threshold: an NMOS switch there measures
       200 kohm and an NMOS input pair has no headroom.
     - high
     - Top plates and virtual grounds sit at VCMI = VREFN, the OTA has a PMOS input pair, and
       the bottom-plate transmission gates are sized at ss_cold with 3-sigma threshold shifts.
     - ``switches`` deck sweeps each branch over its signal range; ``settle`` and
       ``modulator`` at ss_cold.
   * - R9
     - With no reset on the divider the slot order is undefined at power-up and the tone can
       move to the image.
     - high
     - RSTN resets the divider so that path A samples first; DPHASE comes from the divider.
     - ``startup`` deck starts the divider in the wrong state and prints reset_ok; the
       ``modulator`` bench runs from a reset and reads the slots by DPHASE.
   * - R10
     - A capture with no tone or a stuck path scores lowest and wins the trim.
     - medium
     - The procedure checks length, tone level, bit density, DPHASE alternation and the
       overload segment.
     - ``tests/test_trim.py``: a truncated capture, one that starts on a B slot, DPHASE
       missing or repeating, a missing code, a missing overload segment, no tone, a wrong
       level, a stuck path, biased bits, a pole outside the span and a garbled file are each
       refused with a message that names the check.
   * - R11
     - Input-network bandwidth mismatch between the paths makes an image at ss_cold (36 dB
       worst of 8 seeds with 5 ns switches).
     - medium-high
     - The switch budget of R2 and R8; the model takes each path's input-network gain and
       phase.
     - ``switches`` deck at every corner; ``tracking`` (and the same run inside ``model`` and
       ``modulator``) drives both paths' input networks at 4.0113 MHz and prints each path's
       gain, phase, skew and third-order term: 14 ps of skew and 74.9 dB of image rejection
       from the networks alone at tt, 30.8 ps and 68.1 dB at ss_cold. ``make mc
       CORNER=ss_cold`` is recorded in the README.
   * - R12
     - A strobe at the start of sampling catches C2's charge-sharing dip; the usual DAC wiring
       locks the loop into an fs/4 square wave.
     - medium
     - The strobe rises at the CLK edge that ends the transfer, once the transfer switches have
       opened, and the core resets at the falling CLK edge, mid-sampling; the DAC drives C1P's
       bottom plate to VREFN when OUTP is above OUTN. A strobe that rose before the transfer
       switches opened left its kick on C1 and C2 (``doc/failures/path-strobe-kick.md``).
     - ``modulator`` bench: the tone near -6 dBFS with no square-wave lock;
       ``tests/test_spectrum.py`` reads a locked loop as no tone; ``path_step`` reads the pole
       with the comparator strobing.
   * - R13
     - A tone whose third harmonic falls out of band, an input step instead of the worst
       transfer, no common-mode margin and a tone that can't see the pole leave rows blind.
     - medium
     - Tone at 4.0113 MHz; the settle deck swaps s for -s; pm_deg is the lowest of four
       loops; g and p are fitted from the transistor run.
     - ``modulator``, ``settle`` and ``ota`` benches. The ``modulator`` bench prints g, p and
       the DAC gain fitted from the record at its sampling instants beside its own step's
       (``tests/test_agreement.py`` fits them back from a model record).
   * - R14
     - The whole circuit is far slower than scaled from small probes.
     - blocker
     - 512 output samples after 2 us of start-up, ``minutes`` raised on the bench, a 4096-sample
       record outside CI.
     - The ``modulator`` bench prints cpu_s at every corner, with its ngspice runs and
       restarts (R18). The 4096-sample record has not been run yet and is pending.
   * - R15
     - A minimum MIM square is under the minimum area, and series middle nodes and off switches
       make the small trim bits 30 to 40% light.
     - medium
     - Every step under 0.6% of pole with parasitics. The difference-pair bank of R7 has no
       middle node at all, so nothing floats.
     - ``trimbank`` deck prints the capacitance of all 16 codes and the largest step.
   * - R16
     - The 45 dB row comes from a model with only linear terms. At ss_cold an input branch
       whose RC moves from 1 ns at mid-rail to 0.3 ns at the peaks gives about -47 dBc of third
       harmonic on its own, which folds into the band; with OTA slewing the true SNDR can sit
       under 45 dB while the model prints over 50 dB and every row passes.
     - high (sndr_peak)
     - The model must take the path's static and sampling nonlinearity against amplitude,
       measured at each corner by a short transistor bench, before sndr_peak_db is computed,
       and its test must recover a known third harmonic.
     - ``tracking`` fits each path's third-order term from three amplitudes, and the model
       applies it as x + a3 x^3 before the loop (``tests/test_model.py`` recovers a known third
       harmonic 34 kHz under the centre). At ss_cold a3 is about 0.011, -51 dBc of HD3 at 0
       dBFS, mostly in quadrature; the model takes its magnitude with the sign of its in-phase
       part.
   * - R17
     - Near the notch, thermal noise (about -75 dBFS within 5 kHz) sits above quantization
       noise (about -87 dBFS at p = 1), so one LSB of pole error moves the reading by only about
       1 dB against 0.7 dB rms of scatter on a 2^16 capture. Adjacent codes at p = 1.001 and
       1.006 swap about one time in ten, and stepping down then ships p = 1.001.
     - high (pole_low, pole_high)
     - The procedure must fit notch noise against trim capacitance over all 16 codes with a
       free noise floor and take the code from the fitted minimum, proven on many model
       captures that carry the estimated thermal noise. Built once, this fit put only 23 of 96
       picks in the window with thermal noise in, and it was replaced by the rule of R32.
     - Superseded by R32.

Review of the first circuit
---------------------------

The first transistor-level circuit was read block by block, with single benches at one corner,
the OTA's operating point over mismatch seeds, waveform copies of the path step, clock generator
and comparator decks, and restarts of the stopped whole-modulator record. No serious fault was
shown in the circuits. The findings are repairs, each with the test or run that must show it.
Rows marked "not repaired yet" stand open for the work that closes the corners and mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - The whole-modulator record stopped at ss_hot (6.77 us) and ss_cold (8.52 us) with
       "timestep too small". At the stop the whole solution is NaN, and ngspice retries every
       smaller step from that iterate, so a tighter tolerance only moves the stop.
     - high
     - The record runs with a checkpoint every 16 CLK periods, a quarter period before a rising
       edge, where every node voltage is written. A run that stops is continued from its last
       good checkpoint by a new run whose sources are shifted in time and whose nodes start
       there through ``.ic`` (``trestle/restart.py``).
     - ``modulator`` prints main_corners and path_swing at every corner, with the number of
       restarts; ``make segment-check`` compares the continuous tt record with one restarted
       at every checkpoint; ``tests/test_restart.py``.
   * - R19
     - Over 18 OTA instances at ss_cold the output common-mode error spans -17.6 to +53.0 mV;
       4 of 18 exceed the startup row's 25 mV. The references are single small devices and the
       first-stage sinks run in triode at ss_cold.
     - medium
     - Every mirror is fingers of a long unit (PMOS 2/2 um, NMOS 4/8 um), the sink reference
       has four fingers, the cascode gates have a bias branch of their own so the sinks keep
       21 mV of saturation margin at ss_cold, and the common-mode pair has equal widths with
       no skew. A DC run of 30 OTAs at ss_cold gives 5.2 to 5.5 mV sigma (19.7 mV before).
     - ``startup`` over 8 fixed seeds at ss_cold, with the OTA sized before the phase-margin
       resize (``doc/failures/ota-margin-resize.md``): all 8 ran, cm_error_mv 6.1 to 19.8 mV;
       with the present OTA layout extracted, 2.4 to 19.9 mV (``signoff sim
       signoff/trestle.toml startup --corner ss_cold --samples 8``).
       Row ota_cm_mismatch: the ``ota`` bench over 8 fixed seeds at ss_cold, -5.5 to +11.2 mV
       on the resized OTA (``signoff sim signoff/trestle.toml ota --corner ss_cold --samples 8``).
   * - R20
     - The settle bench never moves charge through the DAC (x = d keeps C1's bottom plate at
       VREFN in both phases).
     - medium
     - An x = 0 stretch follows the x = d transfers: the state cycles between about +0.48 and
       -0.24 V while the DAC moves C1's bottom plate from VCM to VREFN. settle_ns is the worst of
       the four transfers; settle_swap_ns and settle_dac_ns print each case. The path now
       starts from s = 0 through ``.ic``, because the kick landed on whatever state the start-up
       left (``doc/failures/settle-start-state.md``).
     - ``settle`` at every corner, worst of both cases, with the start state held by the row
       settle_start_state.
   * - R21
     - At ss_cold the settling tail has a 6.5 to 7 ns time constant, so 41.7 ns against 45 ns
       fails with an 8% slower tail; mismatch moves the OTA tail current by about 15%.
     - medium
     - The tail was the output common mode recovering after the slew. Cascoded sinks in
       saturation and the 4 uA common-mode tail bring ss_cold to 38.4 ns with the DAC case
       (41.6 ns before on the same bench); see ``doc/failures/ota-settling-cold.md``.
     - Row settling_mismatch: ``settle`` over 8 fixed seeds at ss_cold, at most 40.5 ns. With
       every path started through ``.ic`` all 8 seeds run: 37.9 to 40.7 ns on the resized
       schematic OTA and 39.4 to 41.6 ns with the present OTA layout extracted, so the 10%
       margin is missed by up to 1.1 ns on one seed (pending;
       ``doc/failures/settle-mismatch-seed.md``).
   * - R22
     - The common-mode return ratio is negative at low frequency: the open common-mode loop
       has a right-half-plane pole, held only while the common-mode pair has gain.
     - medium
     - ``ota`` prints the loop phase at 1 kHz beside the magnitude for both common-mode
       configurations; ``ota_recover`` forces the CMFB node to each rail for 100 ns and
       measures the return to within 10 mV of VCM.
     - ``ota`` reads about 180 degrees at 1 kHz in both common-mode configurations at every
       corner. With the OTA extracted from its layout, ``ota_recover`` returns in 1.40, 1.40,
       1.27 and 1.40 us at tt, ss_cold, ss_hot and ff_cold (``signoff sim
       signoff/trestle.toml startup ota_recover --corner tt,ss_cold,ss_hot,ff_cold``), held to
       2 us by the ota_cm_recovery row. The first drawn OTA never came back within 10 mV,
       because its phase lines coupled into the CMFB's floating nodes
       (``doc/failures/ota-layout-clock-coupling.md``).
   * - R23
     - The startup bench applies its wrong divider state at t = 0 with VDD at 0 V, and checks
       DPHASE once, which a divider that ignores RSTN passes half the time.
     - medium
     - Repaired: a current pulse pulls the divider into the wrong state 5 ns before RSTN
       falls, and reset_ok needs DPHASE wrong before reset, right after each of four rising CLK
       edges in reset, and alternating after the release.
     - ``startup`` at every corner (row startup_reset).
   * - R24
     - The output moves 4.4 mV with the bit between the end of the transfer and P1E, so the
       step fit reads g = 0.462 against 0.483 for the input path.
     - medium
     - The path step holds x = -0.2 and -0.5 V with D = 1, then +0.2 and +0.5 V with D = 0,
       three transfers each, and fits s[m+1] = -p s[m] + g x[m] + c(v[m]) with one level for
       each bit, in the circuit's signs. The state is read just before the sampling edge, after
       the output has moved with the DAC release, which leaves the DAC charge exactly
       bit-locked. At tt (schematic, ``path_step`` and ``model``) g = 0.482 and the DAC gain is
       0.487, 0.9% above g.
     - ``path_step`` and ``model`` print g, p and the DAC gain; ``tests/test_stepfit.py`` fits a
       record with a known bit-locked offset, catches a swapped input or DAC sign and refuses
       NaN, short, still and one-amplitude records.
   * - R25
     - The circuit gives s[m+1] = -p s[m] + g x[m] + g v[m] with g = 0.486 from the centre unit
       on C3; the documents and ``trestle/loop.py`` carry the opposite input sign and g = 0.5.
     - low
     - Repaired: ``trestle/loop.py`` and the README use the circuit's sign and g = 0.486.
     - ``tests/test_spectrum.py``: the ideal loop turns a tone by 180 degrees;
       ``tests/test_model.py`` fits g and p back from a model run with the step fit.
   * - R26
     - The untrimmed pole is known only at tt.
     - medium
     - ``path_step`` runs at every corner and the ``model`` bench steps both paths at every
       corner and over 8 seeds at tt. In the CI rehearsal with the present OTA layout
       extracted, the ``model`` bench reads 0.9947 (ss_hot) to 1.0044 (ff_cold) at code 7 and
       picks codes 5 to 7; on the schematic OTA before the resize the crossed corners read
       0.9738 (ff_hot_low) to 0.9969 in ``path_step``. The pole's sigma over the 16 paths of the
       seeds is 0.20% and one code moves it by 0.43% to 0.45%, so the lowest locked corner less
       3 sigma needs code 8 (code 13 at ff_hot_low) and the highest plus 3 sigma code 4. Codes 0
       to 3, 14 and 15 are spare.
     - ``trimbank`` at every corner; ``model`` at every corner and over 8 seeds at tt.
   * - R27
     - The 512-sample SNDR reading is biased: shaped noise reads about 8 dB high, white noise
       about 1.9 dB low.
     - medium
     - Repaired: the README states both biases beside the figures. White noise at 512 samples
       reads 1.8 dB low in power on average and its median SNDR 2.6 dB high.
     - ``tests/test_spectrum.py``: white noise over 300 seeds, and the ideal loop over 20 start
       phases.
   * - R28
     - The comparator strobe starts only 40 to 70 ps after the transfer switch turns off at
       ff_cold.
     - low
     - Repaired: the strobe gate senses PA2 through a low-threshold inverter. At ff_cold the
       strobe moved from 57 ps before to 52 ps after the switches are off.
     - ``clockgen`` prints strobe_lag_ps at every corner (row strobe_after_transfer).
   * - R29
     - The power figure credits a pin that pushes current back, and a mean over an empty window
       would print 0.
     - low
     - Repaired: the mean over an empty or out-of-range window fails (``waves.window_mean``),
       and a pin that takes power back counts as zero, with a total of zero refused
       (``waves.drawn_power``).
     - ``tests/test_waves.py``: an empty window, and a reversed pin current in both orders.
   * - R30
     - Both comparator output latches power up at Q = QB = 0.62 V, so during reset a DAC has
       all four reference switches partly on.
     - low
     - Repaired: RSTN clears each latch to Q low, with matching dummies on QB.
     - ``startup`` prints latch_rail_mv, the worst distance of a latch output from its rail in
       reset (row latch_reset).
   * - R31
     - RSTN goes straight into the divider's master latch; a release within about 0.2 ns of a
       rising CLK edge can give a runt early phase.
     - low
     - Partly repaired: ``startup`` now releases a second reset 0.2 ns before a rising CLK edge
       and prints the narrowest phase pulse after it. The synchroniser of the control logic is
       not built yet.
     - The startup case (near_edge_min_phase_ns); the logic's reset test is still to come.

Review of the drawn core and of the trim rule
---------------------------------------------

The design with its OTA drawn and extracted was read again, with single benches at the crossed
corners and seed 7 of the settle bench, and the trim rule was studied on the behavioural loop
with seeded thermal noise. The changed plan was then read once more with short numpy runs of the
capture sequence and of the agreement fit. Rows marked "not repaired yet" are still open and
stand in ``signoff/pending``: R35 on the drift of the pole from the code set at test, R37 and R38
on the extracted OTA, R42 and R43 with the control logic, and R46 on the trim's bit-density
limit, found in a CI run after that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R32
     - The noise near the notch is flat within its scatter from p = 0.985 to 1.01 once thermal
       noise is in, so a fit of it against the code trims low.
     - high
     - The production trim (``make trim``) picks the highest code at which a small tone near
       the centre dies after an overload burst. The ``model`` bench runs it on model captures
       of its own part at all 16 codes and steps the picked codes on the transistors.
       The specification asks for the code with the lowest in-band noise that still recovers
       from overload. We keep that sense: of the codes that recover into the locked state,
       the highest has the least noise at the notch, while the notch noise itself is too flat
       to choose among them. In the study of this review (500 model parts a noise level, not
       run again here) the literal reading, the lowest noise over the whole band, put 35 to
       42% of picks in the window, and the notch rule of R1 66% at -65 dBFS and 29% at -58
       dBFS.
     - ``tests/test_trim.py``: known codes and a 24-part study at -65 dBFS. ``make
       trim-study``: of 1000 picks on 500 model parts, 99.6%, 100% and 100% lie in
       [0.99, 1.0] at -70, -65 and -58 dBFS, picked poles 0.99463 to 1.00005. pole_low and
       pole_high over 8 seeds at tt and trimmed_pole_low and trimmed_pole_high at every
       corner, at the codes that the procedure picks in the ``model`` bench.
   * - R33
     - A trimmed path has a dead zone: a small tone near the centre locks the leaky path to its
       fixed point and gives no output.
     - medium
     - None within the specification. The ``model`` bench prints the SNDR and the demodulated
       tone against level at 5, 20 and 45 kHz above the centre down to -60 dBFS, at the trimmed
       codes, and the highest level that reads more than 6 dB under its own. At tt (pole
       0.9958) those are -55, -45 and -40 dBFS.
     - ``model`` at every corner and seed (dead_zone_5khz_dbfs and its neighbours). The
       datasheet's curve is pending.
   * - R34
     - The noise estimate left out the dummy input capacitors, whose reset lands on C3 every
       cycle and which raise the gain of the OTA noise frozen at the end of sampling.
     - medium-high
     - ``trestle/noise.py`` measures every capacitor of the extracted cells, adds kT/C of each
       one sampled or reset in a cycle, the dummies included, and takes the OTA noise from
       ``.noise`` of the path held in each phase configuration. At tt the estimate is -58.5
       dBFS in band. The OTA noise frozen at the end of sampling (-60.3 dBFS) dominates,
       with a noise gain of 9.5 rather than the 8 reckoned by hand, and the dummies' reset
       adds -68.5 dBFS. The kit's rppd and rhigh resistors make 1.00 times 4kTR in ``.noise``.
     - ``noise`` and ``model`` at every corner print noise_estimate_dbfs with each part;
       ``tests/test_noise.py``.
   * - R35
     - The trim span at fast, hot, low supply is nearly used up, and a code trimmed at 27 C does
       not follow the pole over supply and temperature.
     - high: with the codes set at 27 C and 1.2 V the pole left the window at ff_cold
     - Partly repaired. The model bench trims each die at 27 C and 1.2 V and holds the codes
       at its corner. The cascodes no longer leave triode between 27 C and -40 C, which took
       the rise of the untrimmed pole to ff_cold from 0.0043 to 0.0022; a die trimmed above
       about 0.9978 would still leave the window there.
     - trimmed_pole_low and trimmed_pole_high at every corner; review_pole_drift (pending);
       ``make drift`` for the crossed corners.
   * - R36
     - ff at 85 C and 1.32 V with fast passives gives 56.6 degrees of phase margin.
     - medium
     - Repaired with the cascode bias and the output device of R45: 62.9 degrees there, and
       63.2 degrees at 1.08 V.
     - ``signoff sim signoff/trestle.toml ota --corner ff_cold --at temp=85 --at vdd=1.32``.
   * - R37
     - The settling_mismatch note was diagnosed on the schematic OTA.
     - medium
     - Not repaired yet: the note is to be redone on the extracted OTA.
     - Pending.
   * - R38
     - ota_cm_mismatch cannot see clocked common-mode errors.
     - medium
     - Not repaired yet: a project row on startup.cm_error_mv over 8 seeds at ss_cold.
     - Pending.
   * - R39
     - The model rows ran before the whole-modulator records, so the records set the critical
       path late.
     - medium
     - The locked file lists the modulator rows first, and the project's rows follow them.
     - ``.ci/run`` prints its wall time: 4601 s in the CI rehearsal with the model and the
       production trim built, of which 4011 s for the rows and 455 s for the two faults.
   * - R40
     - A model without a clip does not come back from an overload burst at p above 1.
     - high
     - The model clips each path's state at the OTA's differential output range, taken from a
       DC sweep of the OTA in the transfer configuration in the same bench (0.900 V, 1.80
       reference units at tt: the output where the incremental gain has fallen to half).
     - ``tests/test_model.py``: a path at p = 1.04 after a +1 dB burst on each path's axis
       stays within the clip and comes back, and runs away without it. ``tests/test_trim.py``:
       a part with p(15) = 1.04 gives its known code after a burst at either path's worst phase
       with a clip of 1.5, and is refused without the clip. ``make trim-study`` draws the clip
       from 1.5 to 2.1.
   * - R41
     - A model fitted to the record agrees with the record whatever its bench parameters.
     - high
     - The ``modulator`` bench builds the model from its own step of both paths at the
       record's codes, its own tracking run and the clip of its own noise run, never from the
       record.
       g, p and the DAC gain fitted from the record at its sampling instants are printed only
       beside the step's.
     - tone_error_db at every corner (row model_agreement): 0.036, 0.083, 0.047 and 0.036 dB at
       tt, ss_cold, ss_hot and ff_cold in the CI rehearsal; ``tests/test_agreement.py``: a model
       whose DAC gain is 6% off in either direction reads more than 0.5 dB off, and the record
       fit gives back each path's g, p and DAC levels.
   * - R42
     - The co-simulated logic loses its state at a restart.
     - high
     - Not repaired yet: the control logic is pending.
     - Pending.
   * - R43
     - Any XSPICE device makes ngspice reduce trtol for the whole circuit.
     - high
     - Not repaired yet: the control logic is pending.
     - Pending.
   * - R44
     - The pick has little margin under 1, and the tt code cannot be stepped at other corners.
     - medium
     - The drift table is ``make drift``. ``make trim-study`` prints the share in the window
       and the highest pick at each noise level.
     - ``make drift``; ``make trim-study``: highest picks 1.00005, 0.99990 and 0.99984 at -70,
       -65 and -58 dBFS, with 4 of 1000 picks above 1 at -70 dBFS.
   * - R45
     - At ff, 85 C with fast passives the extracted OTA's transfer rang and settled in 47.8 ns
       (1.08 V) and 46.1 ns (1.32 V), against 45 ns.
     - medium
     - Repaired: an 8 um XMBN, a 6/0.25 um output device and a 6.5 um nulling resistor; 34.8
       and 32.6 ns.
     - settling_ff_hot_low and settling_ff_hot_high.
   * - R46
     - The trim's bit-density limit refused a working part whose offset biases its bits.
     - medium
     - Repaired: the limit is 0.18, 3.5 sigma of the circuit's offset spread (8.3 times the
       OTA's input offset, 12.3 mV rms).
     - trim_every_seed; ``tests/test_trim.py``.
