Isoblank datasheet
==================

Isoblank reads two remote substrate PNP arrays at a power switch's hot spot and gives a differential
PTAT voltage of 8 (kT/q) ln 8, 1.434 mV/K or 430 mV at 27 C, on SKY130. It follows a 20 K step
within 0.25 K in 100 us while a buck converter switches at 2.1 MHz beside it. The channel is a
capacitively coupled chopper amplifier with a deadband. A 1:8 mirror biases the arrays over force
lines, an input chopper reads delta-VBE over separate sense lines at 105 kHz (the converter clock
divided by 20), a preamplifier amplifies it by 4 with capacitors, and an active-RC filter
demodulates it. A deadband switch opens the filter's input for t_d after every chopping edge, so the
preamplifier's settling never reaches the output. The output is untrimmed. A one-point trim and a
digital output are not part of this release.

Ports
-----

==========  =========  ==============================  ============================================
port        direction  levels                          function
==========  =========  ==============================  ============================================
VDD, VSS    supply     1.62 to 1.98 V                  1.5 mW at 1.8 V and 27 C
CLK         in         0 and VDD                       converter clock, 2.1 MHz; only its rising
                                                       edges are used
RST_N       in         0 and VDD                       reset, active low; it may be released as
                                                       soon as VDD is final
F1, F8      out        the emitters, up to 0.83 V      force lines, 10 and 80 uA at tt into the two
                                                       PNP arrays' emitters
S1, S8      in         the emitters, up to 0.83 V      sense lines from the same emitters
OUTP, OUTN  out        VDD/2, plus or minus half the   differential output, 8 (kT/q) ln 8
                       output (167 to 287 mV)
==========  =========  ==============================  ============================================

CLK and RST_N are read by the timing logic, the kit's sky130_fd_sc_hd cells on VDD. The benches
drive them rail to rail through 100 Ohm and 1 kOhm with 1 ns edges, and the logic's model reads
them at 0.8 V. The emitters are highest at -40 C, 0.79 V on E1 and 0.83 V on E8 at ss_cold and
ff_hot (pair bench, schematic). The mirror's currents move with the bias block's, from 8.1 and
64.8 uA at ss_cold to 11.5 and 91.8 uA at ff_hot at -40 C, and their ratio stays at 8 within 0.1%.

Timing
------

The chopping clock is CLK divided by 20, so each half chopping period holds ten converter periods,
and interference from the converter that enters after the input chopper demodulates to odd
multiples of 105 kHz, where the filter removes it. While RST_N is low, and for ten half periods
(47.6 us) after it rises, the channel holds: both phases are on, the preamplifier's bias resistor is
closed and the filter sees the preamplifier's quiet outputs. Hold ends on a phase edge.

==================================  ===========================================================
quantity                            value
==================================  ===========================================================
CLK                                 2.1 MHz (476.2 ns)
chopping frequency                  105 kHz, ph1 and ph2 ten CLK each
hold after RST_N rises              48.5 us
deadband t_d after each phase edge  128 ns at tt, 96 to 168 ns over the corners and crossings
first valid reading after RST_N     144 us at tt, 125 to 172 us over the corners, within 0.25 K for good
==================================  ===========================================================

The hold and the widths of the deadband come from the function and oneshot rows of the clean-clone
CI run on 5c56903, and the first valid reading from the function bench in the clean-clone run on
f31bfc4.

The output should be read as its average over one chopping period (9.524 us), as a converter
synchronous with the chopping clock would read it. Its ripple is a few hundred microvolts peak to
peak at 105 and 210 kHz (function bench).

Connecting the PNP arrays
-------------------------

The cell ``pnp_pair`` holds both arrays, 24 pnp_05v5_W3p40L3p40 units per side in common centroid,
with bases and collectors on VSS. Place it at the hot spot and run four lines to it. F1 and F8 carry
the bias current to the emitters E1 and E8, and S1 and S8 read the emitters back at the array. While
the channel chops, the sense lines carry no DC current, so the force lines' resistance drops out of
the reading. In hold both chopper phases are on and tie S1 to S8, so a current flows from E8 to E1
through both sense lines until hold ends (27 uA at tt, against 12 nA while the channel chops, from
the function bench in the run on f31bfc4), and the reading starts after that. The
chopper draws about 13 nA from each sense line as it swings its input capacitors (the model bench's
preamplifier run at tt). That pulls the lines' average down by about 0.08% (the model at tt), but the lines recover within tens of nanoseconds, long before
the capacitors take their charge, so the reading does not see it.

The lines and the load that the benches hold are the largest that this release covers:

=====================  ==================  ==========================================================
connection             largest             covered by
=====================  ==================  ==========================================================
each force line        50 Ohm, 1 pF        every whole-channel bench
each sense line        1 kOhm, 1 pF        step and deadband benches (the others use 100 Ohm)
each output            2 pF                every whole-channel bench
=====================  ==================  ==========================================================

With 1 kOhm sense lines the deadband settling misses its 3 mV at ff_hot and ff_hot_1v62 (see
Electrical characteristics), because the input pole of the arrays, the lines and Cin is slower than
the preamplifier there.

Drawn parts
-----------

This release draws the preamplifier core (``preamp_core``, 36004 um2 with its capacitor array,
from the signoff run of signoff/preamp_core.toml) and checks it with DRC, LVS and extraction. The
bias, the mirror, the PNP arrays, the switch drivers, the one-shot and the filter are schematics,
and the timing logic has been taken through the kit's stock OpenROAD flow as a check of its own,
not as a placed part of the channel.

The two-point fit at -40 and 125 C removes the arrays' excess delta-VBE and the slope. What is left
at 27 and 85 C is the bow of the arrays (about 0.1 K, the temperature bench's pair part) and the
electronics' drift. The fit holds only at the supply at which it was taken. Between 1.62 and 1.98 V
the output moves by 0.396 K at tt and 27 C and by 1.894 K at ff and 125 C (supply bench, extracted
core, clean-clone run on f31bfc4), and a fit taken at one end of that range and read at the other
fails the specification's 0.5 K at ss and at ff.

Electrical characteristics
--------------------------

Each figure gives the worst over the corner's own conditions. The corners are tt (1.8 V, 27 C),
ss_cold and ss_hot (ss, 1.62 V, -40 and 125 C, high resistors and capacitors) and ff_hot (ff,
1.98 V, 125 C, low resistors and capacitors). The whole-channel rows run on the extracted
preamplifier core and the schematics of the other blocks. The source column names the run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 10 10 10 20

   * - characteristic
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - source
   * - error at 27 and 85 C after the two-point fit, fit and readings at one supply
     - at most 0.5 K
     - 0.050 K
     - 0.065 K
     - 0.065 K
     - 0.064 K
     - temperature bench, CI on f31bfc4
   * - slope spread, 3 sigma of 30 seeds
     - at most 1.0 %
     - 0.85 %
     -
     -
     -
     - mismatch bench at the output, CI on f31bfc4
   * - preamplifier settling at the end of the deadband, 1 kOhm sense lines
     - at most 3 mV
     - 0.92 mV
     - 1.27 mV
     - 3.87 mV (missed)
     - 3.58 mV (missed)
     - deadband bench, CI on f31bfc4
   * - output error 100 us after a 20 K step
     - at most 0.25 K
     - 0.004 K
     - 0.017 K
     - 0.034 K
     - 0.003 K
     - step bench, CI on f31bfc4
   * - output noise, 10 Hz to 10 kHz
     - at most 0.04 K rms
     - 0.048 K (missed)
     -
     -
     -
     - model (``.noise`` of each block, folded), CI on f31bfc4
   * - output shift under 2.1 MHz supply ripple, the worse of a 50 mV sine and a 30%-duty square
     - at most 0.1 K
     - 0.173 K (missed)
     -
     -
     -
     - ripple bench, CI on f31bfc4
   * - supply power
     - at most 4.0 mW
     - 1.53 mW
     -
     -
     -
     - power bench, CI on f31bfc4
   * - gain against 8 (kT/q) ln 8, untrimmed
     - -3 to 3 % at tt, -6 to 6 %
     - +0.003 %
     - -0.386 %
     - -0.330 %
     - +0.338 %
     - function bench, CI on 5c56903
   * - preamplifier phase margin, worst state
     - at least 60 deg
     - 74.4 deg
     - 75.5 deg
     - 75.1 deg
     - 72.9 deg
     - loop_preamp on the bias block, CI on f31bfc4
   * - preamplifier common-mode phase margin
     - at least 45 deg
     - 62.7 deg
     - 64.5 deg
     - 66.4 deg
     - 61.3 deg
     - loop_preamp on the bias block, CI on f31bfc4
   * - filter phase margin
     - at least 55 deg
     - 68.8 deg
     - 74.1 deg
     - 71.6 deg
     - 61.2 deg
     - loop_filter, CI on f31bfc4
   * - filter common-mode phase margin
     - at least 45 deg
     - 105.7 deg
     - 121.8 deg
     - 116.4 deg
     - 92.0 deg
     - loop_filter, CI on f31bfc4
   * - bias start-up
     - at most 20 us
     - 1.45 us
     - 2.17 us
     - 2.53 us
     - 1.06 us
     - startup bench, CI on f31bfc4
   * - model against transistors at 27 C
     - at most 0.2 K
     - 0.028 K
     - 0.011 K
     - 0.011 K
     - 0.089 K
     - model bench at 27 C with Cin/Cfb from the capacitors, CI on f31bfc4
   * - model's ripple shift, square and sine at its worst phase
     - within 30% or 10 uV of the transistors'
     - 245 and -157 uV (missed)
     -
     -
     -
     - ripple bench's model, CI on f31bfc4
   * - timing logic: bench failures, unknowns after reset
     - 0, 0
     - 0, 0
     -
     -
     -
     - Icarus, CI on 5c56903
   * - timing logic: setup and hold slack, violations
     - at least 0, 0, 0
     - 9.98, 0.095 ns, 0
     -
     -
     -
     - OpenROAD flow and OpenSTA at the slow and fast Liberty, CI on 5c56903

The preamplifier's closed-loop factor, the filter amplifier's factor at 1.62 V and 125 C with fast
transistors, the switch drivers' time before the bias pulse at fast corners, the noise, the
deadband settling with 1 kOhm sense lines, the supply ripple's square, the output's shift with the
supply, the settled readings at ss and everything at ff, 1.62 V and 125 C are open items of this
release. signoff/pending gives their figures and reasons.

Curves
------

.. figure:: datasheet_temperature.png

   Output against temperature at each corner, and the error after the two-point fit at -40 and
   125 C, from the temperature bench (extracted core). The line is the model's output every 5 K at
   tt, from the front end at each temperature and the electronics' gain at four temperatures.

.. figure:: datasheet_step.png

   Output after a 3.6 mV (20 K) step at the sensor pins, at tt, and its error against a run with the
   step in place from power-up, from the step bench (extracted core). The band is 0.25 K.

.. figure:: datasheet_noise.png

   Output noise density from the model at tt. The front end's flicker noise passes with the signal,
   the preamplifier's is folded from the odd multiples of 105 kHz, and the filter's arrives at
   baseband. The band from 10 Hz to 10 kHz is shaded.

.. figure:: datasheet_residue.png

   Shift of the output that a 50 mV triangle of converter ripple leaves after demodulation, against
   the converter's phase, for several differences between the deadband widths after ph1 and ph2,
   from the model at tt. It follows only the supply's path into the core behind the input chopper,
   where equal widths leave no DC. The path ahead of the chopper, through the input capacitors
   into the sense lines, is larger and is not in this plot (design notes, Supply ripple ahead of the
   chopper).

.. figure:: preamp_core_klayout.png

   The drawn preamplifier core (``layout/preamp_core.tcl``), pictured by KLayout.

The plots are written by ``tools/datasheet_plots.py`` (``make datasheet_plots``) from a signoff run
of signoff/isoblank.toml and the model's records in ``doc/records``, which ``make model_records``
writes.
