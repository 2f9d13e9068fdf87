Design review
=============

Each fault below was found in the plan by a worked case, and the plan was fixed. R1 to R11 came
before design work started, S1 and S2 from a second reading of the plan, R12 to R16 from a
reading of the built channel's benches, and R17 to R25 from a reading of the built channel against
the whole specification. The last two columns name the bench or run that covers each
fix and what it gave in one run of both signoff configurations at the four corners, with the
preamplifier core extracted in the whole channel (see Results in the README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - One W3p40L3p40 PNP per side at 10 and 80 uA has high injection, VAR and series resistance that
       make delta-VBE 9% high and bowed, so the error after a two-point fit is -1.6 to -2.8 K at 27 C.
     - critical
     - Each PNP is an array of at least 16 separate units in common centroid. The unit count, the
       current and the reference current's temperature coefficient come from the pair bench. The
       remaining excess is carried in the filter gain.
     - ``pair`` bench at every corner, ``temperature_error``
     - pair met (0.12 K); temperature_error met, 0.067 K worst (ff_hot, clean-clone CI on 3b72f24)
   * - R2
     - The kit ties the PNP's XTI to its IS mismatch, so one device per side spreads the -40 to 125 C
       slope by 2.4% (3 sigma).
     - high
     - Sixteen or more separately instanced units per side. The mismatch bench takes the slope over
       -40 and 125 C.
     - ``slope_spread``, 30 seeds
     - met, 0.55% (3 sigma)
   * - R3
     - A starved delay on a constant-gm current goes as mu R squared, from 149 ns at -40 C to 68 ns at
       125 C, which leaves up to 0.46 K after the fit.
     - high
     - t_d = R_t C_t, a MIM ramp from the bias current tripping at the same current's drop over a
       matched res_high_po.
     - ``oneshot`` bench at four temperatures
     - met, bow 1.46 ns and fit residual 0.043 K at worst (ff_hot, ff_hot_1v62)
   * - R4
     - 50 mV of locked supply ripple moves a VDD-referred trip point by 2.8 to 5.6 ns in every half
       period, which shifts the output by 0.2 to 0.4 K.
     - high
     - The trip threshold is I R_t referred to VSS, and dt_d/dVDD is held to 20 ns/V.
     - ``oneshot`` bench, ``supply_ripple``
     - met, 1.4 ns/V and 0.018 K
   * - R5
     - At 125 C the preamplifier steps by up to 645 mV. Five time constants leave 4 mV, against 3 mV.
     - high
     - t_d is at least eight closed-loop time constants at every corner, the loop's time constant is
       at most 9 ns at typical, and the input pole is faster than the loop.
     - ``deadband_settling``, ``loop_preamp``
     - met, 2.36 mV at worst (ss_hot, extracted core); the input pole, about 23 ns at ss_hot, is
       slower than the loop (7.8 to 9.3 ns extracted) and sets the figure
   * - R6
     - At ss, 1.62 V and -40 C the emitters sit at 0.85 to 0.9 V, where both devices of a plain
       transmission gate are below threshold.
     - critical
     - Low-Vt chopper switches, sized by an on-resistance sweep to at most 1 kOhm over 0.8 to 0.95 V
       at that corner.
     - headroom listing (``chopper_ron``), ``function_corners`` at ss_cold
     - met, 833 Ohm; function met at ss_cold
   * - R7
     - In reset the input capacitors float, and the first phase lifts the input common mode by 0.3 V,
       which cuts the input pair off for about 10 ms.
     - critical
     - A hold level from the logic holds both phases on, closes the bias resistor and opens the
       deadband switch. Hold ends on a phase edge.
     - ``function`` from VDD = 0 through reset at every corner
     - met at every corner
   * - R8
     - The stray capacitance at the switched end of a 1.5 MOhm resistor makes the charge moved by each
       bias pulse about 5% of the output, not 0.27%.
     - medium
     - x = (C_p + t_p/R_b)/Cfb is a fixed gain factor, set in the filter gain. Only its drift counts.
     - ``function_typical``, ``temperature_error``
     - function met; the pulses' factor is held by ``preamp_pulse_fit`` (0.006 K worst)
   * - R9
     - The OTAs' inputs sit near 0.45 and 0.6 V, where a standard pMOS pair has no room at ss, 1.62 V
       and -40 C.
     - medium
     - Input pairs of pfet_01v8_lvt.
     - headroom listing at ss_cold
     - met, at least 156 mV of margin
   * - R10
     - With both chopper sides open the preamplifier's feedback factor rises from 0.18 to about 0.6,
       which lowers its phase margin.
     - medium
     - Stability is shown in the normal, gap and hold states, and the row takes the worst.
     - ``preamp_stability``, ``preamp_cm_stability``
     - met, 71.3 deg worst (ff_hot, extracted core)
   * - R11
     - The PNPs' own 1/f noise is not chopped.
     - medium
     - The front end's noise share includes its 1/f noise and is lowered by the arrays of R1.
     - ``noise`` (the model's front-end part)
     - the front end's part is 0.018 K rms at tt (model); the row is missed by the preamplifier's
       part, see R15
   * - S1
     - A one-CLK gap blanks 576 ns in every 4.762 us. The notches leave about 0.7 K of 210 kHz ripple
       on the output after the filter, which the averaged step row does not see.
     - high
     - The gap is a few nanoseconds of break-before-make in the switch drivers, and the bias pulse
       falls inside the deadband, so only t_d is blanked. The step row takes the worst instantaneous
       output over one chopping period from 100 us after the step.
     - ``step_settling``
     - met, 0.030 K worst (ss_hot)
   * - S2
     - Hold ends at the first gap after reset, within 5 us, possibly before the bias has started.
       Each bias pulse then corrects only a fraction x of the virtual grounds' error, so they take
       about 0.5 ms to recover.
     - high
     - Hold lasts ten half periods (47.6 us) after the reset is released, and then ends on a phase
       edge. Every whole-channel bench releases reset as soon as the supply is final.
     - ``function`` at every corner
     - met, 48.5 us at every corner
   * - R12
     - The output is G x delta-VBE and PTAT, so even a straight drift of the gain leaves
       s (T - T1)(T2 - T) after the fit (6566 s at 27 C for a drift of s per kelvin). The built
       channel's gain fell 0.86% from -40 to 125 C at tt, which alone left +0.35 K, and a bend above
       85 C added +0.47 K. A limit of 0.1% on 1/(A beta) could be met with the row still at 0.53 K.
     - critical
     - Every gain factor gets a share of 0.05 K after the fit at every corner, printed by its bench
       from -40, 27, 85 and 125 C: each amplifier's closed-loop factor at the output level it carries
       and with its real load, the switches' on-resistance against the filter's input, the bias
       pulses' factor, and the blanking as the T network passes it. The temperature bench prints the
       pair's part and the electronics' part of the error beside it.
     - ``preamp_loop_fit``, ``filter_loop_fit``, ``switch_path_fit``, ``preamp_pulse_fit``,
       ``deadband_fit``, ``temperature_error``
     - switch_path_fit, preamp_pulse_fit and deadband_fit met at every corner; filter_loop_fit met at
       the locked corners, 0.149 K at ff_hot_1v62 (open); preamp_loop_fit 0.069 to 0.142 K (open);
       temperature_error met, 0.067 K worst (ff_hot, clean-clone CI on 3b72f24)
   * - R13
     - At ss_hot a 3.6 mV step added 27.88 mV where the gain before it predicted 28.27 mV (1.4% short).
       A step row judged against the channel's own output after the step would pass it, and a
       settling check of 0.02 K per 10 us passes a tail of 125 us or more with 0.25 K still to go.
     - high
     - The step's reference is a second run with the step applied from power-up, and the row takes
       the worst instantaneous difference over one chopping period from 100 us after the step. Every
       reading extrapolates three chopping-period averages as a geometric tail, and a row holds what
       is left to 0.02 K.
     - ``step_settling``, ``settled_function``, ``settled_temperature``, ``settled_ripple``,
       ``settled_step``
     - step_settling met, 0.034 K worst (ss_hot). The 1.4% came from the reading before the step,
       which still had 0.96 K to go at ss_hot. The settled rows are met at every corner, 0.0007 K
       worst, once the whole-channel decks run at a solver tolerance of 3e-4 (clean-clone CI on
       3b72f24, see the design notes)
   * - R14
     - A model that takes the deadband window's mean as a gain factor is 1.2% off, because the T
       network passes only 0.43 of the blanking. A window drawn at 105 kHz has a 105 kHz line 550
       times too large, and the switches' on-resistance is missing.
     - high
     - The window repeats every half period, every gain factor of the circuit is in the model, and
       their product is checked against a split of the transistor channel.
     - ``model_agreement`` (the ``model`` bench at every corner), its ``split_*`` figures, and the
       window's tests in tests/test_model_spectra.py
     - met, 0.030 K at tt, 0.0003 K at ss and 0.081 K at ff_hot at 27 C (clean-clone CI on
       5c56903, extracted core); each stage of the split agrees within 0.04%
   * - R15
     - Folding the front end's and the filter's noise from odd multiples of 105 kHz hides their
       flicker noise, about nine times less rms.
     - high
     - Only the preamplifier's noise is demodulated and folded. The front end's and the filter's pass
       at baseband, and tests inject flicker noise at each place.
     - ``noise``, and the tests in tests/test_model_spectra.py that inject flicker noise at the
       front end (it comes out unchanged) and in the preamplifier (it folds to a flat floor)
     - the model is built and its tests pass; the row reads 0.048 K at tt against 0.04 K, missed by
       the preamplifier's own flicker noise at 105 kHz (0.042 K of it), attempts 1 and 2 in the design
       notes
   * - R16
     - Three planned faults could not be caught: a counter wrapping at 19 is the shipped divide by 20,
       a mirror of seven units is removed by the two-point fit, and filter loads at minimum length
       break the DC point instead of raising the noise.
     - medium
     - A counter wrapping at 18, a row on the pair bench's F8/F1 current ratio, and a noise slip
       that keeps the DC point.
     - the faults ``mirror_seven_units`` (``mirror_ratio``), ``timing_wraps_at_18``
       (``logic_bench``) and the patch tests/faults/filter_loads_short.patch (``noise``)
     - the mirror fault is caught, and the counter wrapping at 18 gives 313 failures in the logic
       bench; the noise slip raises the model's noise, but its row is not met without it, so its
       fault entry waits (see signoff/pending)

   * - R17
     - The locked corners pair ff with 1.98 V. At ff, 1.62 V and 125 C both amplifiers' loop gains
       are lowest, and whole-channel runs there left 0.49 K at 27 C and 0.67 K at 85 C after the
       fit, against 0.5 K, with no whole-channel row at that corner.
     - high
     - ff_hot_1v62 is a corner of benches/range.toml, which includes signoff/isoblank.toml, so
       every whole-channel row runs there (``make range``). It was a corner of
       signoff/isoblank.toml in the clean-clone run on f31bfc4, which then did not fit CI's time.
     - every row of signoff/isoblank.toml at ff_hot_1v62
     - missed, 0.658 K at 85 C after the fit (clean-clone run on f31bfc4, extracted core), and
       the settled rows there have no bound, because the output drifts by 3 uV per chopping
       period; pending for the amplifiers' second cut
   * - R18
     - No bench moved the supply with process and temperature held. Whole-channel runs moved 0.37 K
       between 1.62 and 1.98 V at tt and 27 C and 1.85 K at ff and 125 C.
     - high
     - A supply bench and the row ``supply_shift`` of 0.05 K at tt and at ff_hot.
     - ``supply`` bench, ``supply_shift``, ``settled_supply`` (benches/range.toml)
     - missed, 0.396 K at tt and 1.894 K at ff_hot (clean-clone run on f31bfc4, extracted core),
       pending for the amplifiers' second cut; at ff and 1.62 V the output drifts by 3 uV per
       chopping period, so ``settled_supply`` has no bound there
   * - R19
     - The ripple row used one sine in phase with CLK. A square of the same fundamental moved the
       output by 0.135 K, and the model followed only the supply's path into the core, where equal
       widths cancel it.
     - medium
     - The row takes the worse of the sine at the model's worst phase and a 30%-duty square, and
       the model follows every path of the supply, ahead of the chopper too.
     - ``supply_ripple``, ``model_ripple``, ``benches/ripple_path.sp``, tests/test_supply.py
     - the mechanism is found, ripple through Cin ahead of the chopper (design notes, Supply ripple
       ahead of the chopper); both rows missed, 0.172 K for the square and a model ratio of 12.2 for
       the sine (``signoff sim`` of ``ripple`` at tt), pending
   * - R20
     - The mismatch bench read the preamplifier's output, so the filter's resistor ratio was left
       out of the slope spread.
     - medium
     - Each sample adds the filter's static gain from a deck with the same devices, so the same
       draw.
     - ``slope_spread``, tests/test_mismatch.py
     - met, 0.85% (3 sigma of 30 samples at tt) against 0.60% for the preamplifier alone (clean-clone CI
       on f31bfc4, extracted core)
   * - R21
     - ``loop_preamp`` ran the core on an ideal 10 uA and vcm_pre, which flattered its rows.
     - medium
     - The bias block feeds every fixture.
     - ``preamp_stability``, ``preamp_cm_stability``, ``preamp_loop_fit``
     - the margins hold, 73.0 deg and 70.2 deg common mode at tt on the schematic; the fit error
       grew to 0.150 K at tt and 1.078 K at ff_hot_1v62 (schematic), pending for the second cut
   * - R22
     - The deadband bench used 100 Ohm sense lines while the step row applies its step through
       1 kOhm, and the input pole sets the deadband settling.
     - medium
     - The deadband row holds at 1 kOhm, the largest sense-line resistance in the datasheet.
     - ``deadband_settling``
     - missed, 3.87 mV at ss_hot, 3.58 mV at ff_hot and 4.82 mV at ff_hot_1v62 with the logic's
       buffers in place (clean-clone CI on f31bfc4, extracted core), set by the input pole, pending
   * - R23
     - The logic's bridges drove the analog blocks from ideal levels, so the drivers never saw the
       supply's ripple or ramp on their inputs.
     - low
     - The kit's sky130_fd_sc_hd__buf_2 on VDD between the bridges and the analog blocks.
     - ``supply_ripple``, ``function``
     - built; a whole channel at tt read 4.2 uV (0.003 K) more with the buffers, and hold still ends
       48.5 us after the reset (5 ns runs of the function deck, extracted core)
   * - R24
     - The model's loop factors cancelled, because Cin/Cfb was taken as the chopped gain over the
       loop factor, and the tests left the filter's shape on the folded noise, the division by w_0
       and the records untested.
     - medium
     - Cin/Cfb from the capacitors, a predicted chopped gain against the chopped run, and tests with
       known answers for each path.
     - ``model_chopped_gain``, ``model_agreement``, tests/test_model_*.py
     - met, the predicted chopped gain within 0.009% of the chopped run at 27 C at tt, ss_cold and
       ff_hot (``signoff sim`` of ``model``, extracted core); the model's tests pass
   * - R25
     - CI took 100 to 106 minutes of the 120 that a landing allows, against the plan's 30.
     - high
     - Find the time per bench and cut it where it goes, keeping every row, corner and sample.
     - ``.ci/run`` on a clean clone, with its time per configuration and bench
     - not met; the whole channel runs at a 20 ns step and 220 us, and ``.ci/run`` prints the time of
       each configuration and bench, but the clean-clone run on f31bfc4 with the crossing and the
       supply bench went past 120 minutes, so both moved to ``make range``; CI with the four locked
       corners alone took 85 minutes (clean-clone run on e1f867b, design notes, CI time)
   * - R26
     - The datasheet gave the error after the two-point fit without saying that the fit holds at
       one supply only.
     - medium
     - The datasheet names the condition and the supply bench's shift.
     - doc/datasheet.rst
     - fixed in the datasheet, no new run

Changes read before they were built
-----------------------------------

Five changes to the plan's architecture were each read against the specification for faults before
they were built. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 14 36 34 16

   * - Change
     - Finding
     - Action
     - Status
   * - Switch drivers and pulse former split from the preamplifier core into ``preamp_drivers``
     - The loop bench loaded the OTA with 250 kOhm and 0.3 pF, while its real load is the filter's
       74 kOhm T network with the demodulator switches.
     - ``loop_preamp`` loads the outputs with a copy of the filter's input network and holds them
       at their chopped level.
     - done
   * -
     - Once the core is drawn, the drivers' outputs lose the wire loads that the schematic carried.
     - Each of the nine driver outputs into the core carries 30 fF, about 150 um of metal.
     - done
   * - Pass high in hold, so that the filter's input never floats
     - The filter could latch at power-up with its inputs and outputs near VDD, before the bias is
       up, and nothing measured its recovery.
     - An nMOS from VDD to each first-stage output, off at 0.6 V (MNCLA, MNCLB), and the row
       ``filter_startup`` of 40 us from VDD = 0.
     - met, 26.7 us worst (ss_cold)
   * -
     - The loop bench had no fixture for the hold state with pass high.
     - ``loop_preamp`` runs the normal, gap, hold and equalize states.
     - done
   * -
     - Whole-channel readings taken at 170 us were still settling.
     - Readings run to 250 us, and the settled rows hold what is left to 0.02 K.
     - see R13
   * - Plate short between the phases, with the bias pulse inside it
     - After the short opens the new phase closes, and the second half step must settle within
       t_d. With the t_d of the time it did not: 3.8 to 12.6 mV at the end of the deadband.
     - t_d lengthened to 128 ns at tt (C_t of 38.4 um, R_t of 52 segments of 0.5 um).
     - see R5
   * -
     - The benches that drove the phases directly did not drive the short.
     - ``headroom_preamp``, ``chopper_ron``, ``preamp_gain`` and ``switch_path`` drive it, and the
       ``drivers`` bench holds the gap, the time before the pulse and the pulse's end inside the
       short.
     - done
   * -
     - Starting the one-shot from the new phase's closing would give the second half step the
       whole of t_d.
     - Not built, because it adds D_L to the blanked time and to its drift.
     - open
   * - Hold of four half periods instead of ten, so that every whole-channel run reaches its
       reading 29 us sooner, with a row on the nodes that hold settles in place of
       ``hold_after_reset`` and a row on the time to the first valid reading
     - At ss_cold the emitters' rise kicks the virtual grounds' common mode to 0.645 V at 5 us, and
       only R_b brings it back (about 2.4 us). It last left a 1 mV band 3.3 us before the shorter
       hold ended, against the 5 us that the new row asked for (whole channel to 70 us with the
       RTL at four half periods, ss_cold).
     - Not built. Six half periods would leave that node 12.8 us.
     - closed, hold stays at ten half periods
   * -
     - At ss_cold the filter's output common mode was still 0.69 V below vcm_out when the shorter
       hold ended and came back within 20 mV only 9.7 us into the chopping. The proposed row did
       not watch the filter, so it was weaker than ``hold_after_reset`` for that case. A 5 us
       margin needs eight half periods, which would save only 9.5 us of a run.
     - Not built, for the same reason.
     - closed, hold stays at ten half periods
   * -
     - The logic bench's resets were placed around a hold of 102 CLK, so a shorter hold would leave
       none in its first CLK.
     - Nothing to change while hold keeps its length.
     - closed
   * -
     - Taking the first chopping period inside 0.25 K as the first valid reading would count a
       ringing approach that passes through the band and leaves it again.
     - The row ``first_reading`` takes the first period from which every later period stays
       inside the band (``benches/power_up.py``, with an overshoot case in
       tests/test_power_up.py). It was built with the hold at ten half periods.
     - done
   * - The logic's four outputs through the kit's ``sky130_fd_sc_hd__buf_2`` on the channel's VDD
       (R23)
     - None found. The buffer delays ph1 by 0.38 ns rising and 0.30 ns falling at tt (0.60 and
       0.46 ns at ss_cold), and 50 mV of supply moves that by 43 ps, far inside the drivers' 4 ns
       ordering and the 1 ns limit between the two deadband widths. The drivers, the one-shot and
       the filter buffer the phases again on VDD, so the buffer's level never reaches a switch
       gate. A buf_2 bench with the real gate loads and the logic bench were run for this.
     - Built as reviewed.
     - done

Crossed corners
---------------

The locked corners move supply, process and passives together. The block benches were also run at
the crossings that the specification's ranges allow (``make crossings``, outside CI), and the
misses became rows of ``signoff/blocks.toml`` at those corners. The design notes give the figures
of each bench.

.. list-table::
   :header-rows: 1
   :widths: 24 30 30 16

   * - Row
     - Miss at the crossings
     - Action
     - Status
   * - ``preamp_open_loop_gain``
     - 55.6 dB at ff_hot_1v62 and 58.9 dB at ss_hot_passives_low, against 60 dB
     - longer mirrors, pair and second stage, standard-Vt loads
     - met, 63.6 dB worst (ff_hot_1v62)
   * - ``preamp_loop_fit``
     - 0.355 K at ff_hot_1v62, 0.154 K at ss_hot_passives_low
     - none that sizing can reach, see the design notes
     - open
   * - ``filter_loop_fit``
     - 0.149 K at ff_hot_1v62, where the filter amplifier's input pair keeps 309 mV
     - none yet
     - open
   * - ``drivers_pulse_settle``
     - 21.6 ns at ff_hot_1v62 and 20.4 ns at ss_hot_passives_low, against 25 ns
     - longer RC delays met it but broke the deadband settling, and were taken back
     - open
   * - ``preamp_stability``, ``preamp_cm_stability``
     - none; held at the crossings as rows of their own
     - none needed
     - met, 68.2 and 65.8 deg worst (ss_hot_passives_low)
