Design notes
============

Each failure met while the channel was designed, with its cause and the fix. The figures come from
schematic runs of the benches named.

Bias and front end
------------------

Standard PMOS without headroom
   In the kit's models pfet_01v8 has a threshold near 1.05 V, so the mirror and the beta multiplier
   needed a VSG of 1.34 V at 10 uA and did not fit in 1.62 V. Every PMOS of the bias and the mirror is
   now pfet_01v8_lvt.

Start-up held in a wrong state
   Kick devices of W = 1 um, L = 1 um pulled the core so hard that one NMOS went into triode, and the
   circuit sat stable at 540 uA with the start-up still on. Weak kick devices (W = 0.5 um, L = 10 um)
   and a sense on both loops through series NMOS fixed it.

Reference loop without room at ss, 1.62 V, -40 C
   The VGS/R loop for the front end's reference needed about 1.9 V at 10 uA. It now runs at 5 uA with
   a wide NMOS in weak inversion and wide PMOS, and its output is copied twice for iref_fe.

Reference loop collapsing after the kick
   Without a dominant pole the loop's gate node fell to 0 V after the kick, the current went back to
   zero and the start-up fired again every 8 us. A 5 pF MIM capacitor on that node settles it in about
   2 us.

No operating point at zero supply
   At ss and -40 C an nfet_01v8 of W = 0.42 um, L = 20 um found no operating point with the supply
   near 0 V. The kick devices are W = 0.5 um, L = 10 um, and the start-up bench starts with uic.

False 999 us start-up time
   At ss_cold the trapezoidal rule made the probed current alternate by 2% from step to step. The
   start-up bench integrates with Gear's method.

Timing resistor value
   res_high_po_0p69 is 491 Ohm per um of length, not the 712 Ohm first assumed, so the first reference
   resistor gave 14.8 uA instead of 10 uA.

Preamplifier
------------

Input pair out of saturation
   With L = 0.5 um and standard-Vt loads the input pair had 0.16 V across it at tt and -40 mV of
   margin at ff_hot, because the low-Vt pMOS's gate-source voltage shrinks when hot while the nMOS
   loads' does not. Low-Vt nMOS loads and second stage, with the pair's well on VDD, give at least
   260 mV of margin at every corner.

CMFB without room
   The CMFB tail had 120 mV of margin at ss_cold, and the CMFB pair 82 mV at ff_hot. Mirrors of
   L = 0.5 um with wider CMFB devices fixed the first, and CMFB wells on VDD the second.

A second DC state
   The loop bench's operating point converged with both outputs at VDD and the pair cut off, a real
   stable state, and the failed operating point fell back silently to a transient one. Small nMOS
   devices from the first-stage outputs to VSS, gated by the virtual grounds and off at 0.45 V, remove
   that state, and the bench gives a nodeset.

Open-loop gain below 60 dB
   The pair at L = 0.5 um had 14 uS of output conductance, and the second stage carries the filter's
   load, so the gain was 56 to 58 dB. Pair and loads at L = 1 um give 60.6 to 64.2 dB.

Gap-state phase margin
   With both chopper sides open the margin was 52 to 61 deg with an 80 uA second stage. 150 uA per
   side fixed it. A larger nulling resistor (3.5 kOhm) made it worse, because it flattened the gain
   and pushed the crossover up, so it stayed at 1.2 kOhm in that design (1.4 kOhm now, see below).

Bias resistor of 1.5 MOhm
   Its R_b C_p of about 35 ns left 2.6 to 3.6 mV at 100 ns, and x drifted from 6.6% to 5.8% over
   temperature. R_b is 750 kOhm, which gives x of about 3.4% at tt.

Closed-loop factor drifting over temperature
   Once ``loop_preamp`` held the outputs apart by their chopped level and loaded them with the
   filter's input network, the schematic's loop gain fell from 246 to 162 between -40 and 125 C at
   tt. The error that this drift alone leaves after the two-point fit (``preamp_loop_fit_k``) was
   0.183 K at tt, 0.275 K at ss and 0.147 K at ff_hot, against 0.05 K, and the open-loop gain was
   59.5 dB at ss_hot and 59.9 dB at ff_hot. At a constant bias current every gm falls by about 28%
   over the range, and the low output sits at VDD/4 less half the chopped level (0.26 V at ss and
   125 C), where MN2N is near the edge of saturation and its output conductance rises. We took out
   the conductances that sizing can reach. The current mirrors are at L = 1 um with twice the width,
   which cuts MPSRC from 13.9 to 3.3 uS at 150 uA, the loads are standard-Vt nMOS (2.3 against 4.3
   uS at 30 uA and the same gate area, from single-device operating points at 27 C), the pair is
   90/1.5 and MN2 is 72/0.75. The gain is now 66.3 to 69.4 dB, and the fit error 0.088 K at tt,
   0.141 K at ss and 0.069 K at ff_hot (``signoff sim signoff/blocks.toml loop_preamp --schematic``
   at the four corners). The row is still missed, see "Preamplifier closed-loop factor" under the
   open rows.

Mirror ratio with mixed lengths
   MPSRC at L = 1 um against the diode at L = 0.5 um carried 77 uA instead of 150 uA (``loop_preamp``
   at tt, schematic), so the whole mirror, diode and tails included, moved to L = 1 um.

Long low-Vt loads and the common-mode loop
   Low-Vt loads of 24/2 and 36/3 raised the gain by 1 and 2 dB but dropped the common-mode margin to
   37 and 20 deg (``loop_preamp`` at tt, schematic). Their gates load vcmfb, whose pole is the CMFB
   diode's gm over that capacitance. Standard-Vt loads at L = 1 um give more gain with the same gate
   area.

Long second stage and the gap state
   MN2 at 144/1.5 gave 1.5 dB more than at 72/0.75, but its gate capacitance on x1p pulled the
   gap-state margin down to 51 to 55 deg (``loop_preamp`` at tt, ss_cold and ff_hot, schematic). The
   nulling resistor is 1.4 kOhm. Above about 2 kOhm the gap-state loop gain above 150 MHz comes back
   up to 0 dB: with 2.6 kOhm at ss_cold it crossed again at 270 MHz with 33 deg. With 1.4 kOhm it
   stays at -2.4 dB or lower, with 6.7 dB of gain margin (the gap-state loop of ``loop_preamp`` at
   ss_cold, schematic).

CMFB margin and headroom
   A smaller Miller capacitor was needed for the extracted time constant (see the layout notes).
   With 13 um the common-mode margin on the schematic fell to 56 deg at ff_hot, and extraction takes
   about 10 deg more off it. The CMFB tails now carry 20 uA per pair and its diode has two fingers,
   which doubles the diode's pole and keeps the loop gain. The CMFB pair is 8/1 so that the tails
   keep their margin at ss_cold (109 mV with 4/1, 169 mV now, from ``headroom_preamp --schematic``).

Bias pulse inside the gain
   Each R_b pulse moved the output toward its DC point by x = (C_p + t_p/R_b)/Cfb of its chopped
   level, so x entered the gain as about 1 + x/2. The preamplifier gain bench
   (``benches/preamp_gain.sp``, with and without the pulses, at four temperatures) read that factor
   as 1.0081, 1.0091, 1.0091 and 1.0082 from -40 to 125 C at tt, 0.33 K after the fit, and a pulse
   delayed to 42 ns after the edge made it worse (1.2 K). Worse still, the factor moved by 0.1% when
   ngspice's largest step went from 1 ns to 0.25 ns, because a 2 to 3 ns pulse is integrated over a
   handful of points, so the whole channel's readings carried a numerical error of the same size.
   The phases now open into a plate short (the transmission gate EQ between cinp and cinn), which
   takes the outputs to the middle of their chopped swing, and the pulse fires only inside it, so
   R_b acts on the DC error alone. The same bench then reads the pulses' factor within 11 ppm of 1 at
   -40, 85 and 125 C.

DC error from the end of hold
   At the end of hold R_b opened on the same edge as the phase, while the output began its first
   half step, and kept about 1.7% of it. The outputs then carried a 3.7 mV DC error, which the
   pulses remove only by x (about 2%) in each half period. The drivers now hold each phase on until
   D_S after hold falls, so R_b opens first, and the pulse passes only inside the plate short, so the
   edge that ends hold, which has no short, gets none. The outputs then sit within 0.3 mV of the
   middle of their swing in the short (tt, preamplifier alone).

Deadband and filter
-------------------

Standard PMOS bias diodes
   pfet_01v8 needs a VSG of 1.2 to 1.4 V at 10 uA in these models, which leaves the bias block's sink
   nothing at 1.62 V. Every bias diode and mirror is pfet_01v8_lvt.

Slow comparator
   With standard nMOS loads the one-shot's comparator could not switch its second stage before its
   pair went into triode, and its delay was 10 to 12 ns and moved with temperature. Low-Vt loads and
   a smaller second-stage gate bring it to 2.3 to 4 ns.

Runt trip pulse
   pass first reset the ramp directly, which cut the comparator off before its output had switched
   (it fell only to 1.18 V). The ramp's reset is now pass ANDed with a delayed pass.

Drift of t_d after the two-point fit
   The plan held the drift of t_d to a bow of 3 ns. That is not enough, because the blanked fraction
   multiplies a PTAT signal, so even a straight drift leaves a bowed output. The +10.7% drift of t_d
   from -40 to 125 C at ss is mostly res_high_po's temperature coefficient of 514 ppm/K. The filter's
   T network passes only R1/(R1 + R4) = 0.426 of the blanking to the output, and the one-shot
   bench's post script (``benches/deadband_share.py``) now takes that share from the filter's
   netlist. Even so the single R_t left 0.071 K at ss and 0.050 K at tt. R_t was then split into 43
   segments of 0.84 um in series. Each has one end contact of about 409 Ohm with no temperature
   coefficient in the kit's model, so the contacts took 43% of R_t and its drift fell to about 300
   ppm/K, which gave 0.044 K at ss, 0.029 K at tt and 0.029 K at ff_hot (oneshot, schematic). When
   t_d was lengthened for the two half steps (see Second half step in the deadband), R_t became 52
   segments of 0.5 um, where the contacts take about half of R_t and the drift is about 250 ppm/K.
   The oneshot bench reads 0.039 K at ss, 0.021 K at tt and 0.042 K at ff_hot (schematic). t_d
   still tracks the preamplifier, because both go as res_high_po and MIM.

Filter CMFB without room
   A pMOS-input CMFB amplifier with its inputs at 0.81 V had no room at 1.62 V. It is now a low-Vt
   nMOS pair that steers part of the output stage's PMOS current, and M7C is four times MPC so that
   the loop has range (the output common mode first sat 100 mV low).

Filter noise
   The first noise figure was 39 uV at the filter input, from the flicker noise of small nMOS loads.
   Loads of L = 16 um bring it to 11.4 uV.

Filter gain at ff_hot
   With W/L = 1 standard nMOS loads the first stage's output rose until the low-Vt pair was in
   triode, and the DC loop gain fell to 27 dB (5% of gain lost). Low-Vt loads and second stage fixed
   it.

Output ripple against the step row
   With the biquad alone the whole channel's output carried 0.84 mV peak to peak at tt (0.19 mV at
   105 kHz from the preamplifier's slowly settling output offset, and 0.19 mV at 210 kHz from the
   deadband's notches), and the step row read 0.28 K, most of it ripple. Each input resistor is now
   split into a T with a 75.6 pF differential capacitor between the two middle nodes, a real pole
   near 78 kHz, and the biquad was retuned (f0 17 kHz, Q 0.57) so that the step still settles to
   1.25% in 44 us. The filter attenuates 105 kHz 2.2 times and 210 kHz 3.8 times more, and the
   ripple is 0.32 mV peak to peak.

Chopped gain of the T network
   During the deadband the T's capacitor keeps feeding current through the inner resistor, so the
   deadband costs about 1% of the signal instead of 2.1%, and the channel gain rose by 1.08%. The
   feedback resistor R2 was raised to 150.3 kOhm, which put the channel within 0.11% of
   8 (kT/q) ln 8 at 27 C at tt. The same effect halves the output's sensitivity to t_d.

T network tuned too close to its band
   The first sizes of the T network and biquad overshot by 1.1% in an ideal model, just inside the
   1.25% band, so the real circuit's small shifts left the tail to set the settling time (55.7 us).
   Holding the overshoot under 0.4% moved the real pole to 78 kHz and Q to 0.57, and gave 44 us.

Gain lost to the split resistor
   Splitting the input resistor added one end contact (about 390 Ohm) per side and lowered the gain
   by 0.7%. The outer resistor was shortened by 550 Ohm to restore it.

Noise total from ngspice
   In the filter's noise run ``inoise_total`` read 3395 uV while the spectrum of about
   0.1 uV per root hertz integrates to 11.5 uV. The noise figures integrate the squared spectrum with
   ``integ()`` instead.

Filter gain falling when hot
   The filter's closed-loop gain is G/(1 + 1/(A beta)), and its drift alone left 0.74 K after the
   two-point fit at tt and 2.39 K at ff_hot. With the real bias current, which rises by 60% from 27
   to 125 C, the first-stage loads (W = L = 16 um) needed so much gate voltage that only 184 mV was
   left across the input pair at 125 C at ff_hot, and the loop gain fell from 856 at -40 C to 93.
   The loads are now W = 64 um at the same length, and M6 is W = 512 um to keep the ratio of 8. The
   pair keeps 427 to 443 mV at 125 C. The output sources and their bias mirror moved from L = 2 to 4
   um at the same W/L, because their output resistance dropped where the output sits high when hot.
   The loop gain now stays between 1250 and 1480, and the factor leaves 0.015 K at tt and 0.021 K at
   ff_hot. The loads keep their length, so their flicker noise stays where it was (10.9 uV at the
   input against 11.3 uV). The nulling resistor went from 2.7 to 4 kOhm to keep the phase margin
   with the larger M6, and the margin is 61 deg at ff_hot. Figures from ``loop_filter`` in
   signoff/blocks.toml at the four corners, and ``noise_filter`` at tt, on the schematic, before and
   after the change.

Switch resistance against the filter's input
   The deadband switch (nMOS W = 2 um) and a demodulator switch (W = 40 um, L = 0.5 um) in series
   had 524 to 885 Ohm from -40 to 125 C at tt and 692 to 1292 Ohm at ss, against the 74.45 kOhm of
   R1 + R4. That drift alone left 0.14 K after the fit at tt and 0.22 K at ss. The deadband switch
   is now nMOS W = 16 um in four fingers with pMOS W = 8 um in two, and the demodulator switches are
   W = 60 um at L = 0.15 um. The short length does not leak, because an open demodulator switch has
   its gate at least 0.3 V below both ends (below 1 pA at 125 C). The path now has 73 to 115 Ohm at
   tt and 96 to 167 Ohm at ss, and leaves 0.013 K and 0.026 K, most of it from the deadband switch.
   Figures from ``switch_path`` in signoff/blocks.toml at the four corners, on the schematic.

   The wider deadband switch holds about 20 fF of channel at each pass edge. The two sides inject
   nearly the same charge, and their difference (about 6 fC per edge at 125 C) is 0.04% of the 15 pC
   of signal charge in a half period. It depends on the gate capacitance and the signal, not on the
   threshold, so it hardly drifts with temperature. The preamplifier's phase margins moved by at
   most 0.5 deg (``loop_preamp``, four corners). The switches and the filter's larger loop gain
   raised the filter's gain by 0.86% at 27 C at tt, so R2 is now 148.9 kOhm.

Common-mode ringing in the filter's first stage
   Before CCMA and CCMB were added, the whole channel with the new loads read 6.1% low at tt with 96
   mV of ripple (``function``, tt, schematic), because the filter's output common mode swung from
   rail to rail at about 60 kHz. The filter alone did the same after hold, and its output common
   mode had not settled 134 us later (``filter_hold``, tt). The loads' gates sit behind RCA and RCB
   (1 MOhm), so the first stage's common-mode loop has one pole at the gates and another at a1 and
   a2. The larger loads and M6 lowered its phase margin from 33 to 20 deg. The filter also latches
   in hold, because its inputs float and its inputs and outputs go to VDD, and on the way out of
   that state the loop fell into a limit cycle. A 5 pF MIM capacitor across each of RCA and RCB
   (CCMA, CCMB) lets the gates follow a common-mode step at once, and the margin is now 82 deg at
   every corner (``first_stage_cm_pm_deg`` of ``loop_filter``). The latched state in hold is older
   than this change and remains. Leaving it now takes 24 us at tt and 37 us at ss_cold until the
   output common mode is within 20 mV, against 13 us at tt before the change (``filter_hold``,
   schematic).

Filter latched in hold
   With pass low in hold, the filter's input network had no DC path, so its op amp's inputs sat at
   its output common mode near VDD/2, beyond the low-Vt pMOS pair's range, and the filter latched
   with its inputs and outputs near VDD. It then took 24 to 37 us after hold to recover. Pass is now
   high in hold: the deadband switch ties the filter to the preamplifier, whose outputs sit at their
   DC point with R_b closed, and both demodulator pairs short the two inputs. At power-up the first
   stage can still settle with the pair cut off before the bias is up. An nMOS from VDD to each
   first-stage output, gated by the input and off at 0.6 V (MNCLA, MNCLB), breaks that state. The
   ``filter_hold`` bench now starts from VDD = 0 and reads the output common mode back within 20 mV
   26.7 us after the supply's ramp at ss_cold (schematic), inside the 48.5 us of hold.

Timing logic in the whole channel
---------------------------------

Double clock edges in the co-simulation
   The hold length changed from run to run (45.7 to 55 us) and with the corner. The clock's input
   bridge had two thresholds, and when a time point fell between them the level reached Icarus as
   X, so a rising edge became 0 to X to 1, which is two rising edges for the counter. The input
   bridges have one threshold (0.8 V), and hold now ends 48.5 us after the reset is released in every
   run.

Unknown check in the reset test
   In Icarus 13, ``$isunknown`` of a concatenation of the four outputs returned 1 for known values,
   so a reset test built on it would count unknowns that are not there. The test takes the reduction XOR of
   the outputs and compares it with X, which is X exactly when an output is X or Z.

Layout of the preamplifier core
-------------------------------

The core is drawn by ``layout/preamp_core.tcl`` from the kit's Magic generators (``make layout``).
The capacitor array sits on top, with the two R_b banks of ten 67.4 um segments beside it and the
Miller capacitors and nulling resistors at the ends. Each R_b switch sits right under the far end
of its bank. Below the array are two rows of transistors, the pMOS of the OTA with the input pair
in the middle, and the nMOS of the OTA with the chopper, the plate short and the deadband
switches. The input pair is one run of 24 fingers on a shared diffusion in the order A B B A, so
the two devices share their centroid. Each row sends m3 lines up to a channel of m4 buses above
it, the R_b switches send theirs down into the upper channel, the array and the resistors come
down to it on m5, and m3 risers at both ends join the two channels. ``make layout_plot`` draws
``doc/preamp_core_klayout.png`` with KLayout.

Straps half a micron low
   The finger width came out of Tcl as the integer 5 (150 / 30), so ``$wf / 2`` gave 2 instead of
   2.5, and every strap and gate via of a device with 5 um fingers sat 0.5 um low. DRC found 156 m1
   spacing errors and LVS shorted nets. The finger width is now a floating-point number.

Gate pads under the m1 area rule
   The generator puts a contact pad at both ends of each gate. Where only one row was strapped,
   the other row's pads of the 0.15 and 0.35 um devices were 0.07 um2 of lone m1, under the
   0.083 um2 minimum. Both rows are strapped on those devices.

Tracks too close to a MIM capacitor
   Magic's rules want 1.34 um between capm and unrelated m3 (capm.11), which the KLayout deck does
   not check. A unit's capm lies 0.2 um inside its plate on the left and 1.66 um on the right, so the
   tracks are now off centre in 5.3 um gaps.

Coupling across the first stage
   The first extraction gave a feedback factor of 0.148 against 0.182 on the schematic, and a
   closed-loop time constant of 8.56 ns at tt. Neighbouring risers and buses coupled vgp to x1p
   (8.6 fF, multiplied by the first stage's gain), to outp and to vgn (34 fF). The risers are 1.2 um
   apart and ordered so that no virtual ground has an OTA node beside it, and supply buses sit
   between vgp and vgn and between the stages. That gave 0.159 and 7.91 ns.

MIM overlap counted twice
   Magic adds the m4 over m3 overlap inside each MIM unit, about 20 fF per 0.5 pF unit, as wiring
   capacitance (92 fF from cinp to vgp for the four Cin units), although the capacitor's own top
   plate screens it. It raises Cin and Cfb in the same ratio, so the gain moves by only 0.3%, and it
   is left in the extracted netlist.

R_b switches far from their banks
   MNRBP and MNRBN sat in the lower row, so rbp and rbn ran through both channels and the risers.
   The extracted wiring at those nodes was 22 fF (24 and 28 fF with the present sizes, from
   ``signoff extract signoff/preamp_core.toml``) against the 12 fF for which R_b was sized, and it
   sets the bias pulse's gain factor x. Each switch now sits under the far end of its bank, with its
   source strap straight under the resistor's head, and rbp and rbn carry 1.6 fF of wiring. Their
   stubs come down into the upper channel, where rb_en has a bus between two VSS buses. A first
   placement of that bus next to outn coupled 19 fF from rb_en onto outn alone.

Gate-drain coupling of the pair
   With the 90/1.5 pair and a 14 um Miller capacitor the extracted core read a feedback factor of
   0.137 against 0.165 on the schematic, and a time constant of 9.10 ns at tt (``loop_preamp`` on
   the extracted core). Its vgp to x1p capacitance is 9.8 fF, against 6.5 fF with the 60/1 pair,
   and it grows with the finger length, so it lies along the pair's own fingers. The bench takes the
   feedback factor at 10 kHz, where the first stage's gain of about 50 multiplies it. The Miller
   capacitor is now 13.5 um, which gives 8.57 ns.

A wider deadband switch
   A copy with the deadband switch pair at nMOS W = 16 um, nf = 4 and pMOS W = 8 um, nf = 2, changed
   in its table line and on the schematic netlist alone, passed DRC, LVS and extraction.

Plate short
   The transmission gate EQ between cinp and cinn sits in the middle of the lower row, between
   MNCMD and MNCMR, halfway between the two halves of the chopper. MPEQ is drawn flipped, so the
   stubs of cinp and cinn mirror each other about the centre of the row, and each plate gets the
   same diffusion area of the gate (4.8 um2). The cinp and cinn buses of the lower channel now run
   from their risers to the middle of the row, which adds 22.9 fF of wiring to cinp and 24.1 fF to
   cinn (``signoff extract`` of the layout before and after the change). The eq and eq_n buses sit
   above en2_n and make the lower channel 1.8 um taller. The first build passed DRC and LVS, and the
   fault patch only needed its line numbers moved.

The figures below come from ``signoff run signoff/preamp_core.toml -j 2`` on the extracted layout
with the plate short (capacitance only), and the schematic's from ``signoff sim signoff/blocks.toml
loop_preamp --corner CORNER``. The run passed DRC (KLayout's deck and Magic's full rules), LVS, and
the planted fault ``cin_unit_wrong_side``, which LVS refused. It missed ``preamp_loop_fit`` at every
corner, which is open.

======================================  =========  =========  =========  =========  =========  =========
\                                       tt                    ss_cold               ff_hot
--------------------------------------  --------------------  --------------------  --------------------
figure                                  schematic  extracted  schematic  extracted  schematic  extracted
======================================  =========  =========  =========  =========  =========  =========
area (preamp_core.area_um2)                        36004 um2
wiring capacitance (.wiring_fF)                    2130 fF
phase margin, worst state               72.8 deg   74.2 deg   77.3 deg   77.7 deg   68.7 deg   71.3 deg
phase margin, equalize state            87.0 deg   85.7 deg   99.1 deg   96.2 deg   84.1 deg   83.0 deg
common-mode phase margin                70.0 deg   62.5 deg   74.3 deg   67.0 deg   66.6 deg   59.1 deg
feedback factor, normal state           0.165      0.136      0.169      0.140      0.160      0.133
closed-loop time constant               6.65 ns    8.59 ns    6.12 ns    7.84 ns    7.19 ns    9.32 ns
open-loop gain                          68.3 dB    68.3 dB    69.4 dB    69.4 dB    66.3 dB    66.3 dB
fit error of the closed-loop factor     0.088 K    0.099 K    0.142 K    0.160 K    0.069 K    0.077 K
======================================  =========  =========  =========  =========  =========  =========

The time constant is held to 9 ns at tt only, and the extracted core comes within 5% of it there.
The loop bench of this table ran the core on a fixed 10 uA. Its figures on the bias block are under
Preamplifier closed-loop factor.

Open rows
---------

Temperature error after the fit
   The first build read 1.02 K of error at 85 C after the fit at tt, 0.55 K at ss and 2.8 K at
   ff_hot, against 0.5 K. Its gain fell 0.85% from -40 to 125 C at tt. A run with four copies of
   the channel at tt split that fall: the preamplifier's amplitude -0.17%, the deadband switch -0.28%
   (its on-resistance with the demodulator's grew from 564 to 892 Ohm against the filter's
   74.45 kOhm input), the blanking itself almost nothing, and the filter -0.24%, flat to 85 C and
   then falling, from its op amp's DC gain falling from 2100 to 630 at 125 C. Each factor then got
   its own bench and row (see Filter gain falling when hot, Switch resistance against the filter's
   input, Bias pulse inside the gain and Drift of t_d). With those changes and the extracted core the
   temperature bench reads 0.054 K at tt, 0.067 K at ss_cold and ss_hot and 0.067 K at ff_hot, the
   worse of 27 and 85 C (clean-clone ``.ci/run`` on 3b72f24). Before the solver's tolerance was
   tightened to 3e-4 a local run read 0.016 K at ss, where the readings had not settled.

Preamplifier closed-loop factor (attempt 1)
   ``preamp_loop_fit`` is missed on the schematic (0.088 K at tt, 0.141 K at ss, 0.069 K at ff_hot)
   and on the extracted core (0.098, 0.160 and 0.076 K), against 0.05 K. The error scales as
   1/(A beta), and sizing has reached its end in this two-stage OTA. We ran ``loop_preamp`` at
   ss_cold on the schematic with sizes well past what the margins allow:

   =======================================================  ========  =======  ========  =======
   sizes                                                    A, -40 C  fit      gap PM    tau
   =======================================================  ========  =======  ========  =======
   first cut (pair 60/1, loads 12/1 low Vt, MN2 48/0.5)     62.7 dB   0.275 K  85.6 deg  6.4 ns
   present (pair 90/1.5, loads 12/1, MN2 72/0.75)           69.4 dB   0.141 K  77.3 deg  6.1 ns
   pair 120/2, loads 24/2, MN2 288/3 low Vt                 75.8 dB   0.071 K  33 deg    9.6 ns
   as above with loads 36/3, MN2 576/3 and 300 uA per side  78.6 dB   0.058 K  41 deg    11.5 ns
   pair 180/3, loads 36/3, MN2 576/6, mirrors at L = 2      80.3 dB   0.060 K  22 deg    19.3 ns
   =======================================================  ========  =======  ========  =======

   The gain falls by a factor of 1.7 from -40 to 125 C in every case, because gm at a fixed current
   falls with temperature and MN2N's output conductance rises near the low output's 0.26 V (41 to
   51 uS at ss in the present design). With that shape the row needs 78 to 80 dB at -40 C, with
   the phase margin and the time constant kept. That would take a cascoded first stage, a change
   of topology that is not built.

   The bench first ran the core on a fixed 10 uA and an ideal vcm_pre. It now takes both from the
   bias block in every fixture, as ``loop_filter`` does. The bias current rises when hot, so the
   loop gain at 125 C falls further (from 185 to 114 at ff_hot_1v62), and the fit error reads
   0.150 K at tt, 0.183 K at ss, 0.163 K at ff_hot and 1.078 K at ff_hot_1v62 on the schematic,
   against 0.088, 0.141, 0.069 and 0.355 K on the fixed current (``signoff sim signoff/blocks.toml
   loop_preamp --schematic`` at each corner, before and after). On the extracted core it reads
   0.168, 0.207 and 0.180 K at tt, ss_cold and ff_hot, against 0.099, 0.160 and 0.077 K. The
   margins hold (73.0 deg and 70.2 deg common mode at tt, 71.2 and 71.0 deg at ff_hot_1v62 on the
   schematic), and the time constant at tt is 6.49 ns on the schematic and 8.38 ns extracted.

Step at ss_hot
   100 us after the step the output at ss_hot was 0.44 K short of its final value on average, and
   the worst instant read 0.52 K. Against a second run with the step from power-up the step bench
   now reads 0.001 K at tt, 0.017 K at ss_cold, 0.034 K at ss_hot and 0.004 K at ff_hot on the
   extracted core (clean-clone ``.ci/run`` on 3b72f24).

Readings that wander at ss (attempts 1 and 2)
   On the extracted core the function and temperature benches' readings at -40 and 125 C at ss
   (1.62 V) still moved at 250 us, and they moved faster from one chopping period to the next
   (+1.9 then +12.6 uV at ss_cold, +16.2 then +21.7 uV at ss_hot), so the settled rows found no
   bound. The step bench's static run at ss_hot was 0.062 K from settled at 280 us. A largest step
   of 20 ns moved the ss_hot reading by 57 uV against 5 ns.

   For the second attempt we ran the temperature bench's decks at -40 C (ss_cold) and 125 C
   (ss_hot) to 400 us and took every chopping-period average from 100 us on. The table gives the
   output at the end, the largest change over two periods after 270 us and the solver's time
   points.

   ===========================  =========  ===========  ===========  ===========
   run                          corner     output       change       time points
   ===========================  =========  ===========  ===========  ===========
   reltol 1e-3, 5 ns            ss_cold    332.939 mV   16.6 uV      132309
   reltol 1e-3, 2 ns            ss_cold    332.943 mV   0.14 uV      247355
   reltol 1e-4, 5 ns            ss_cold    332.944 mV   0.28 uV      188436
   reltol 1e-3, 5 ns            ss_hot     568.964 mV   57.1 uV      130155
   reltol 3e-4, 5 ns            ss_hot     568.880 mV   0.82 uV      157440
   reltol 1e-4, 5 ns            ss_hot     568.880 mV   0.67 uV      186032
   ===========================  =========  ===========  ===========  ===========

   At 1e-3 the ss_cold output held within 2 uV until 240 us, then rose by 26 uV and came back by
   330 us, and the ss_hot output wandered between 568.90 and 568.99 mV to the end. Every tighter
   run settled to the same value within 1 uV, so the wander was the solver's. Newton's tolerance
   of 1e-3 is 570 uV on a 0.57 V node, and the filter's integrators add up what it leaves. The
   function and step decks now set reltol to 3e-4, which costs 21% more time points than 1e-3
   and 15% fewer than 1e-4. With it the temperature bench at ss_cold moves by 0.8 and then 0.4 uV
   at -40 C, and the step bench's static run at ss_hot is 0.00007 K from settled
   (``signoff sim`` of each bench at that corner, extracted core). A trtol of 70 beside reltol
   1e-4 left the time points unchanged, and KLU in place of the default solver was 17% faster in
   hold but slower once the channel ran, so neither was kept.

Readings that wander at ss (attempt 3)
   With the whole-channel decks at a 20 ns step and 220 us (see CI time), the readings at ss came
   within 0.005 K of the 5 ns, 250 us runs, but the last three chopping-period averages moved by
   microvolts with no shrinking pattern. At ss and -40 C they read 332.9367, 332.9357 and
   332.9373 mV, changes of -1.0 and +1.6 uV, and the step bench's static run at ss_hot read
   597.1431, 597.1444 and 597.1465 mV at 240 us (clean-clone CI on f31bfc4, extracted core). The
   first is past the settling estimate's 1 uV resolution without a geometric ratio, and the second
   still creeps, so the estimate has no bound and ``settled_temperature``, ``settled_function`` and
   ``settled_step`` miss at ss, where they were met at 5 ns. Each change is under 0.0015 K against
   the rows' 0.02 K, but the estimate cannot tell them from a tail. A finer step brings back the
   CI time that this one saved, so the rows stand in signoff/pending.

Noise (attempts 1 and 2)
   The model reads 0.048 K rms from 10 Hz to 10 kHz at tt on the extracted core, against 0.04 K.
   The preamplifier's part is 0.042 K, the front end's 0.018 K and the filter's 0.015 K
   (``signoff sim`` of ``model`` at tt). The preamplifier's output noise falls as 1/f up to about
   1 MHz and is 340 nV/rtHz at 105 kHz, 3.5 times its white floor, so the demodulator folds flicker
   noise down. Changing one group of the OTA's devices at a time in the noise run on the schematic
   gave:

   ====================================================  ===============  ===========
   change                                                preamplifier     total
   ====================================================  ===============  ===========
   none (schematic)                                      0.040 K          0.046 K
   first-stage loads MNLDP, MNLDN 24/2 (four times)      0.024 K          0.034 K
   the same loads 48/4 (sixteen times)                   0.017 K          0.029 K
   input pair 180/3 (four times)                         0.059 K          0.064 K
   second stage MN2 144/1.5 (four times)                 0.040 K          0.046 K
   ====================================================  ===============  ===========

   The loads' flicker noise sets the row, and a larger pair only lowers its gm. For the second
   attempt the loads were drawn at 24/2 with the CMFB's diodes at 16/2, which passed DRC and LVS and
   gave 0.034 K on the extracted core. The loads' gates sit on the CMFB amplifier's output, though,
   and four times their area moved its pole down. The common-mode margin fell from 62.5 to 40.8 deg
   at tt and from 59.1 to 36.2 deg at ff_hot. With the loads at 18/1.5 and the diodes as they were
   (an estimated 0.037 K) it was 47.0 deg at tt and 43.1 deg at ff_hot, against 45 deg
   (``loop_preamp``, extracted core). The core is back at 12/1. Meeting both rows needs a CMFB
   whose output drives larger load gates, with its own compensation, or a load split into a large
   part biased from its own diode and a small part under the CMFB. Either changes the OTA's
   topology, and neither is built.

Time before the bias pulse at fast corners (attempt 1)
   ``drivers_pulse_settle`` asks for 25 ns from the plate short closing to the R_b pulse, so that the
   outputs have reached the middle of their swing. The RC delays of the drivers go with the
   passives and the transistors, and it reads 29 to 39 ns at most corners but 22.6 ns at ff_hot and
   20.4 ns at ss_hot_passives_low (``drivers``, schematic). RPW and RLL were lengthened from 88 and
   115 um to 110 and 144 um, which gave 25.9 ns at the worst crossing and met the drivers' three
   rows at all eight corners. The new phase then closed 14 ns later, and the deadband settling on
   the extracted core rose from 2.36 to 3.84 mV at ss_hot and from 1.91 to 3.43 mV at ff_hot, past
   the 3 mV of the specification. A run of the deadband bench at ss_hot with its waveforms saved
   showed why. Closing the new phase draws the input plates' charge from the sense lines, and their
   difference falls by 15 mV and comes back with a time constant of about 23 ns, that of the 10 uA
   PNP's emitter resistance (3.4 kOhm at 125 C) with the array's and the lines' capacitance. That
   input pole, not the loop's 9 ns, sets the deadband settling, and it needs every nanosecond of
   t_d after the new phase closes. The delays are back at 88 and 115 um, and the row stays open.
   Meeting both needs a plate short whose length spreads less over the corners than an RC delay,
   or an input pole faster than the loop, as R5 of the design review asks.

Supply ripple ahead of the chopper
   The ripple row first used one sine in phase with CLK, which moved the output by 68 uV (0.048 K).
   A sine 90 deg later moved it by 14 uV, and a 30%-duty square of 100 mV peak to peak, whose
   fundamental is about the same 50 mV, by 193 uV, past the 0.1 K of the specification. The model's
   converter residue followed only the supply's path into the core behind the chopper, where equal
   deadband widths cancel it, and read 0.9 mK. An ``.ac`` run of the whole signal path in each
   static phase, with the supply rippled in one group of blocks at a time
   (``benches/ripple_path.sp``, tt, extracted core), found the path. The preamplifier's virtual
   grounds follow VDD with 77 mV/V of common mode at 2.1 MHz, and that common mode drives equal
   currents back through the two 2 pF input capacitors into the sense lines. The 10 uA emitter has
   about eight times the source impedance of the 80 uA one, so the plates see 8.5 and 1.5 mV/V, a
   differential ripple of 7.8 mV/V at 2.1 MHz on S8 - S1 that rises with frequency. It enters ahead
   of the input chopper, so chopping and demodulating multiply it by the pass window, whose line at
   2.1 MHz is about 0.024, and equal widths do not cancel it. Of the model's shift the core's path
   through Cin gives 200 uV for the square and 149 uV for the sine at its worst phase, the drivers'
   levels at the chopper's and the pass switch's gates 32 and 24 uV, the deadband widths (0.3 ns
   shorter under the square, ``benches/ripple_oneshot.sp``) 12 and 9 uV, and the bias, the mirror
   and the filter a few microvolts. The paths behind the chopper give 0.05 uV.

   The ripple bench now takes the worse of the locked sine at the phase that the model finds worst
   and the square, each against a quiet run, and it runs the model's paths itself. On transistors
   the square moves the output by 247 uV (0.172 K) and the sine by 34 uV, and the model reads 245
   and 157 uV (``signoff sim`` of ``ripple`` at tt, extracted core, before the logic's buffers). The
   model holds the square but is 4.6 times too large for the sine, and its worst phase is about 23
   deg off, which two more sine runs at other phases showed. A 5 ns step read 38 uV for the sine,
   so the solver is not the cause. The square also moves the sense lines' average delta-VBE by 19
   uV, where the sine moves it by 0.1 uV, which suggests that its 1 ns edges are rectified at the
   emitters. Neither is resolved. The row and the model's agreement stand in signoff/pending, and
   the fix belongs to the amplifier, a virtual-ground common mode that does not follow VDD.

Short through the DC ties of the ripple path
   The first ripple path deck copied the noise deck's 1 GH ties from the input plates to E1. With
   the real PNP pair in place they shorted E8 to E1 through the closed chopper switches, and the
   second phase read 0.048 V/V at the preamplifier's output against 0.0025 V/V in the first. The
   ties are gone, because the chopper gives the plates their DC path.

Crossed corners
---------------

The locked corners pair ss with 1.62 V and ff with 1.98 V, and move the passives with the
transistors. The specification's ranges also allow the five crossings below. ``make crossings``
runs the shortest bench of each block at each of them, one run after another, from
``benches/crossings.toml``, which CI does not run. It holds each bench to the rows of
``signoff/blocks.toml`` and the locked rows that the bench carries. Two rows differ from their originals. The chopper's 1 kOhm, which
``signoff/blocks.toml`` holds at ss_cold alone, holds at every crossing, and the filter's step is
held to the 100 us that the budget leaves the R and C corners instead of the 70 us at typical.

======================  =======  ======  ======  ========
corner                  process  supply  temp    passives
======================  =======  ======  ======  ========
ss_cold_1v98            ss       1.98 V  -40 C   high
ff_hot_1v62             ff       1.62 V  125 C   low
ss_cold_passives_low    ss       1.62 V  -40 C   low
ss_hot_passives_low     ss       1.62 V  125 C   low
ff_hot_passives_high    ff       1.98 V  125 C   high
======================  =======  ======  ======  ========

The figures below come from schematic runs on the final design. The startup, pair, chopper_ron,
loop_preamp, drivers and oneshot rows are from a run of ``make crossings``, which was stopped
before its last benches. The oneshot column of ff_hot_passives_high, and the loop_filter and
switch_path rows, come from ``signoff run signoff/blocks.toml``, which holds the four crossings
where a row missed, so ss_cold_passives_low has none there. filter_step was not run at the
crossings on this design. Benches that sweep their own temperatures (pair, drivers, oneshot,
switch_path and the factors of loop_filter) read the same at ss_cold_passives_low and
ss_hot_passives_low. A star marks a missed row.

===========  ============================  ===========  ===========  ===========  ===========  ===========
bench        figure (limit)                ss_cold      ff_hot       ss_cold      ss_hot       ff_hot
                                           _1v98        _1v62        _passives    _passives    _passives
                                                                     _low         _low         _high
===========  ============================  ===========  ===========  ===========  ===========  ===========
startup      settling (20 us)              1.24 us      1.59 us      1.89 us      2.17 us      1.24 us
pair         residual after fit (0.25 K)   0.116 K      0.124 K      0.122 K      0.122 K      0.111 K
pair         F8/F1 at 27 C (7.92 to 8.08)  7.997        7.996        7.996        7.996        7.997
chopper_ron  largest R_on (1 kOhm)         115 Ohm      245 Ohm      833 Ohm      415 Ohm      97 Ohm
loop_preamp  phase margin (60 deg)         76.9 deg     69.2 deg     70.7 deg     68.2 deg     74.3 deg
loop_preamp  common mode (45 deg)          73.6 deg     68.6 deg     66.3 deg     65.8 deg     73.5 deg
loop_preamp  open-loop gain (60 dB)        70.2 dB      63.6 dB      68.8 dB      65.6 dB      67.1 dB
loop_preamp  time constant (no row)        5.80 ns      7.56 ns      5.09 ns      7.25 ns      8.62 ns
drivers      break-before-make (1 ns)      5.20 ns      3.04 ns      3.06 ns      3.06 ns      5.46 ns
drivers      short to pulse (25 ns)        35.5 ns      21.6 ns *    20.4 ns *    20.4 ns *    38.7 ns
drivers      pulse to short's end (3 ns)   9.38 ns      5.56 ns      4.81 ns      4.81 ns      10.4 ns
oneshot      t_d at -40 and 125 C          155, 164 ns  99, 100 ns   96, 101 ns   96, 101 ns   160, 168 ns
oneshot      bow of t_d (3 ns)             0.21 ns      1.43 ns      0.08 ns      0.08 ns      0.19 ns
oneshot      after ph1 against ph2 (1 ns)  0.12 ns      0.12 ns      0.10 ns      0.10 ns      0.14 ns
oneshot      fit error of t_d (0.05 K)     0.039 K      0.043 K      0.018 K      0.018 K      0.030 K
loop_filter  phase margin (55 deg)         74.7 deg     62.3 deg                  59.6 deg     73.2 deg
loop_filter  common mode (45 deg)          116.8 deg    96.1 deg                  93.7 deg     114.3 deg
loop_filter  first stage common mode (45)  83.3 deg     81.2 deg                  80.6 deg     84.1 deg
loop_filter  fit error of factor (0.05 K)  0.002 K      0.149 K *                 0.043 K      0.008 K
switch_path  fit error of factor (0.05 K)  0.013 K      0.022 K                   0.036 K      0.006 K
===========  ============================  ===========  ===========  ===========  ===========  ===========

``signoff/blocks.toml`` now runs at the four crossings where a row missed (all but
ss_cold_passives_low), so its rows hold them in CI. It also holds the preamplifier's two locked
margins there (``preamp_stability_crossed`` and ``preamp_cm_stability_crossed``), because the
locked rows reach only the locked corners. The three rows that miss stand in ``signoff/pending``.

Loop bench without an operating point at ff and -40 C
   In the first run ``loop_preamp`` gave no figure at ff_hot_passives_high, and it gives none at
   the locked ff_hot either. Its temperature loop found no operating point at -40 C with ff models,
   although each state's three fixtures found one alone. Nodesets of 0.45 V on the load's nodes
   (outp_pre, outn_pre and the demodulator switch's far side) fix it, and the operating point is
   the one that the fixtures find alone. The bench's figures at tt, ss_hot and ff_hot did not move
   (80.82 deg, 66.91 deg, 61.80 dB and 6.685 ns at tt, from ``signoff sim`` on the schematic
   before and after).

Preamplifier gain at 1.62 V when hot
   The open-loop gain first missed at ff_hot_1v62 (55.6 dB) and ss_hot_passives_low (58.9 dB), and on
   the bench with the filter's input network as load at the locked ss_hot and ff_hot too. vcm_pre
   is VDD/4, so at 1.62 V the input pair kept only 0.34 V across it. The resizing described under
   Closed-loop factor drifting over temperature raised it to 63.6 dB at ff_hot_1v62, and the row is
   met at every crossing.

Filter loop gain at 1.62 V when hot
   At ff_hot_1v62 the filter amplifier's loop gain falls from 1361 at -40 C to 683 at 125 C, and
   its factor leaves 0.149 K after the fit (0.140 K before R2 was last trimmed). The amplifier's input common mode follows the supply
   (about 0.55 V at 1.62 V), while its loads' VGS does not (0.55 V at 125 C). With the low-Vt pair's
   VSG of only 0.32 V at ff and 125 C, the pair keeps 309 mV against a VDSAT of 0.16 V. The high
   output (1.11 V) also leaves its sources M7F and M7C 0.51 V against VDSATs of 0.30 and 0.36 V.
   Two sizings were tried on copies of the netlist. The pair at L = 4 um gave 0.100 K, and with
   every pMOS of the bias mirrors and output sources twice as wide as well it gave 0.074 K. Neither
   meets 0.05 K, and both move the filter's noise and headroom. The first stage needs more room at
   1.62 V than its present bias points give, so the filter is unchanged and the row is pending.

Deadband drift at high passives
   The fit error of t_d first missed at ss_cold_1v98 (0.069 K) and ff_hot_passives_high (0.061 K),
   as it did at the locked ss_cold and ss_hot (0.071 K). R_t in short segments, whose contacts carry
   no temperature coefficient (see Drift of t_d after the two-point fit), brought it to 0.043 K at
   worst over the eight corners.

The switch drivers' own bench, ``benches/drivers.sp``, feeds preamp_drivers from sources with the
timing bridges' 0.5 ns edges and loads it with the core itself, whose switch gates are the real
load. At each edge it reads the gap between a phase opening and the plate short closing, and
between the short opening and the new phase closing, the time from the short closing to the R_b
pulse, and the time from the pulse's end to the short opening, each the worst from -40 to 125 C.
The figures at the crossings are in the table above, and at the locked corners in the README.

Model of errors and noise
-------------------------

The model in ``model/`` computes the output and its noise from parameters that block runs give it at
the corner, and the ``model`` bench (``benches/channel_model.py``) compares it with one whole-channel
run at 27 C. The output is

   V_out = dVBE_open G_pre G_filter

   G_pre = (Cin/Cfb) (1 + 1/(A beta))^-1 (1 + x/2)

   G_filter = p (R2/(R1 + R4)) (1 + 1/(A beta)_f)^-1 n

and each factor has its own block run:

============================  =========================  ==============================================
factor                        name in the model          block run
============================  =========================  ==============================================
dVBE_open                     ``dvbe_open_v``            front end with its force and sense lines, op
Cin/Cfb                       ``capacitor_ratio``        the core's capacitors as the netlist holds
                                                         them, MIM units and wiring, in an ``.ac`` run
                                                         (``benches/model/capacitors.sp``)
(1 + 1/(A beta))^-1           ``preamp_loop``            ``loop_preamp`` at 100 Hz with the chopped level
1 + x/2                       ``pulse_factor``           preamplifier chopped gain with over without
                                                         the bias pulses
p, R_on against R1 + R4       ``pass_factor``            deadband switch's drop in the chopped run
R2/(R1 + R4) with R_on        ``filter_resistor_ratio``  filter's static gain over its loop factor
(1 + 1/(A beta)_f)^-1         ``filter_loop``            ``loop_filter`` at 100 Hz
n, the input network          ``input_network``          widths of the deadband, R1 and R4 from the
                                                         filter's op, b from the chopped run
============================  =========================  ==============================================

The preamplifier's chopped run drives the core and its drivers from sources with the one-shot's
width and delay, with the real filter as its load, and averages the output over each pass window.
The filter's input network is a T with its capacitor between R1 (with the switches) and R4, so over
a half period the charge through R1 while passing, (v - V_T) (t_pass/R1)(1 + b), equals what R4
takes, V_T t_half/R4. The deadband share b is the charge that R1 carries in the deadband against
what it carries while passing, and n is V_T/v over R4/(R1 + R4). At each edge the plate short
brings both plates to the emitters' midpoint, so the chopper draws C f_chop dVBE from each emitter,
where C is a plate's capacitance with twice the capacitance between the plates. That pulls the
sense lines' average down by C f_chop (r_1 + r_8), but the lines recover within a few r C, long
before Cin takes its charge, so the model carries that loading only in the average that a meter
on the sense lines would read.

The bench predicts the preamplifier's chopped gain without the pulses, (Cin/Cfb)(1 + 1/(A beta))^-1,
and prints it against the chopped run as ``chopped_gain_error_pct``, which the row
``model_chopped_gain`` holds to 0.1% at 27 C. The virtual grounds' capacitance to ground and to the
OTA's own nodes enters only through beta in the loop factor, so the array's Cin and Cfb are the
capacitances across the input and feedback paths, less the couplings to the other side.

The noise at the output is::

   S_out(f) = |h(f)|^2 [ (G_pre G_filter)^2 sum |w_n/w_0|^2 S_fe(|f - n f_chop|)
              + G_filter^2 sum |m_n/w_0|^2 S_pre(|f - n f_chop|) ] + S_filter(f)

where w_n are the lines of the pass window w(t) and m_n those of the demodulating waveform
c(t) w(t), both in closed form in ``model/window.py``, h(f) is the filter's response over its DC
gain, and each S is the block's ``.noise`` spectrum from 0.1 Hz to 1 GHz. The window repeats every
half period, so its lines sit at multiples of 210 kHz and its odd lines only carry the difference of
the two widths. The front end's noise passes with the signal at baseband, the preamplifier's is
demodulated (its flicker noise moves to the odd multiples of 105 kHz and their noise folds down),
and the filter's own arrives at baseband. ``noise_k_rms`` is the rms from 10 Hz to 10 kHz, times
T/V_out. ngspice has no periodic noise analysis, so this is an estimate from ``.noise`` with the
model's folding.

The converter's residue takes the supply's lines at multiples of 2.1 MHz through the supply's path
to the preamplifier's output (``.ac`` of the core), multiplies them by m(t) and passes them through
h(f). With equal widths they land on odd multiples of 105 kHz and leave no DC. ``make model_records``
writes the residue against the converter's phase and the width difference, the noise spectrum and
the output from -40 to 125 C in 5 K steps to ``doc/records``.

Chopper loading taken as a gain factor
   The first model put the chopper's loading into the signal and read 0.35 K above the transistor
   channel at tt. Its front end then agreed with the sense lines' average, but the preamplifier
   seemed 0.1% weak. The sense lines sampled 2 ns before each phase edge read the open delta-VBE
   within 1 uV, so the loading now enters only the average (see above).

Loop factors that cancelled
   The model took Cin/Cfb as the chopped gain over the loop factor, so its preamplifier gain
   matched the chopped run by construction, and the gain equations went untested. Cin/Cfb now
   comes from an ``.ac`` run of the core's capacitors, and the predicted chopped gain meets the
   chopped run within 0.009% at 27 C at tt, ss_cold and ff_hot (``signoff sim`` of ``model`` at tt
   and ss_cold, and the ff_hot bench's block runs read by hand after its run was stopped; extracted
   core). The drawn units' ratio of 4 would read 0.17 to 0.24% high. At ff_hot and 125 C the
   prediction reads 0.054% low, because the chopped run's 1/(A beta) is 14% below the loop bench's
   there, which is not explained yet.

Chopper loading from before the plate short
   The input capacitance from the emitters' current read 1.14 pF at tt, because the equation had
   each plate swing the whole dVBE at each edge. With the plate short each plate starts from the
   midpoint, and each emitter gives C dVBE/2 per edge. It reads 2.29 pF, against 2.28 pF for the
   plates from the array.

Preamplifier read at the end of the half period
   With the end samples the model's filter gain was 0.18% above the channel's. A whole-channel run
   with the filter's nodes saved showed the preamplifier's output sagging through each pass window
   with the T network's current, so its average over the window was 0.076% under its end. The
   block run first had a copy of the filter's input network with a demodulator that never swapped,
   whose current has another shape. It now has the real filter as its load and averages over the
   pass windows, and the channel's split reads the same way.

Charge in the deadband
   The blanking alone, with the T network's share, left the model's filter gain 0.14% above the
   channel's. When the demodulator swaps in the deadband, the preamplifier's side of it still holds
   the other phase's sign and discharges into the T node through R1, and the switches inject their
   own charge. The node capacitances (117 fF ahead of the demodulator and 131 fF behind it, from an
   ``.ac`` of the core and filter with the deadband switch open) account for a share b of -0.0019,
   and the switches' own charge makes up the rest. The model takes b from the chopped run.

Filter still settling in the chopped run
   With b from a 45 us chopped run the model read 0.128 K below the channel at tt and 0.199 K below
   it at ss, and its filter gain was 0.07 to 0.11% short of the channel's split. The filter had not
   settled by then, so its internal node, and with it the T network's current, were not at their
   final values, and b read -0.0078 at tt. At 88 us b reads -0.0065, close to the -0.0063 that the
   whole channel's saved nodes give. The run is now 88 us long, and the runs with and without the
   bias pulses go side by side. The model now reads 0.030 K from the channel at tt, 0.0003 K at
   ss and 0.081 K at ff_hot, all at 27 C (``signoff sim`` of ``model`` at each corner, extracted
   core).

Scatter in delta-VBE over temperature
   The first output curve from -40 to 125 C had 0.015 K of scatter from one 5 K step to the next.
   The front end's operating point at the default tolerances left a few microvolts in delta-VBE,
   and it was printed with six digits of volts. The front end's deck now solves to a reltol of 1e-6
   and prints microvolts, and the steps of delta-VBE agree within 0.6 uV.

Node capacitances at ss and -40 C
   The demodulator-node deck reads the capacitance ahead of the demodulator with both of its phases
   off. At ss and -40 C the filter's inputs then float and its operating point moves so far that
   the capacitance behind the demodulator came out at -17 fF, and the model bench stopped on it. The
   split is only a check beside the measured deadband share, so the bench now prints it where both
   values are positive and says so where they are not.

Bench script named like the model
   The bench was first ``benches/model.py``. Run as a script, its own folder comes first on Python's
   path, so ``import model`` found the script instead of the package. It is
   ``benches/channel_model.py``.

Benches
-------

Co-simulation after a reset
   A second transient in the same ngspice session, after ``reset`` or ``alterparam``, leaves the
   Icarus co-simulation with no inputs ("mismatched XSPICE/co-simulator input counts"). Every
   comparison of two conditions of the whole channel (temperatures, ripple, mismatch) therefore runs
   each condition as its own ngspice process from a command bench.

The extracted core's operating point in the loop bench
   With the extracted core the nine fixtures of ``loop_preamp`` reached no operating point within
   ngspice's default 100 Newton steps and 1 pA, and the fallback transient op ran for more than
   10 minutes at each corner. A fixture alone converged, and so did the hold fixtures without the
   extracted capacitors, so it is the solver's conditioning. The bench sets ``abstol=1e-10`` and
   ``itl1=1000``, and the extracted run takes about a minute per corner.

Filter gain read with its offset
   The slope spread first left out the filter's resistor ratio, because the mismatch bench read the
   preamplifier's chopped amplitude. A second deck with the same devices in the same order (so the
   same draw, which one resistor's value printed by both decks shows) holds the preamplifier's
   outputs at the chopped run's levels and reads the filter's output in each phase. Its static gain,
   output over amplitude, first spread by 1.1% between samples at -40 C, far above the 0.17% of the
   resistors, because it held the filter amplifier's offset (-2.5 to +4.3 mV at the output). The
   deck now also reads the output with both inputs at the common mode and takes the gain without
   the offset, while the slope keeps the offset's drift, as the channel does. The 3-sigma spread of
   the channel's slope is 0.85% against 0.60% for the preamplifier alone (``mismatch`` with 30
   samples at tt, extracted core).

Deadband settling with the logic's buffers
   With 1 kOhm sense lines the deadband bench read 2.73 mV at ss_hot in a run before the logic's
   outputs went through the kit's buffers, and 3.87 mV in the clean-clone run on f31bfc4 with them
   (whole channel, extracted core). At tt the two read 0.86 and 0.92 mV. The cause of the rise at
   ss_hot has not been traced, and the row stands in signoff/pending.

Input pole from Cin alone
   (r_e + r_sense) Cin gave 8.9 ns at ss_hot for the input pole, against 30.6 ns measured, because
   the PNP array's and the sense lines' capacitance dominate. The deadband bench now measures what
   the input plates have left to settle at the end of the deadband and its time constant over the
   last 30 ns (``input_error_mv``, ``input_tau_ns``), with 1 kOhm sense lines. Read at the sense
   nodes instead of the plates, the figure held the chopper's own drop, 12.5 mV at ss_cold, where
   R_on is about 830 Ohm, while the output was within 1.3 mV.

Figures from a finished plot
   Each transient makes a new plot, and vectors made with ``let`` stay with the old one. Figures that
   must outlive a run travel as ``set`` variables.

Output wander with a coarse time step
   With a largest step of 20 ns the whole channel's output wandered by up to 1 mV (0.7 K) from one
   chopping period to the next at 85 C, and the temperature bench read 0.68 K of error at 85 C. The
   step size blurred the 2 ns bias pulse and the deadband's trip. With 5 ns the output holds to
   3 uV, so every whole-channel deck uses 5 ns.

   After the plate short and the gated pulse came in, a largest step of 10 and 20 ns ran 1.3 and
   1.6 times faster than 5 ns and agreed with it within 4 uV at tt and ff_hot (``function`` on the
   extracted core). At ss_hot the 20 ns run read 57 uV (0.04 K) lower, and flat, where the 5 ns run
   still had a tail of 21 uV to go, so the decks keep 5 ns.

Extracted core too slow in the whole channel
   Magic writes each of the core's 230 fingers as its own transistor, and a 250 us run of the whole
   channel at tt took 1063 s against 646 s with the core's schematic, which put CI past its two hours.
   ``tools/merge_fingers.py`` merges fingers that share their nets, model and length into one device
   with nf fingers (36 transistors), and the run takes 665 s. The merged and the unmerged netlist
   read 430.2886 and 430.2840 mV (``function`` at tt). signoff requires the merged netlist to match
   the schematic and to keep at least half of Magic's capacitance.

Step reference taken too early
   The step bench first took its reference in the chopping period around 116 us, where the filter's
   overshoot after hold had not yet died out (0.85 mV low), and read 0.95 K of error. The channel
   settles to 10 uV by 140 us after power-up at tt, so the step is applied at 170 us and the
   reference is taken in the chopping period before it.

Readings still settling at 170 us
   At ss_hot the whole channel's output was still 0.2 mV (0.14 K) above its final value at 170 us,
   the filter's slow recovery after hold, so the temperature bench compared readings at different
   stages of settling. Every whole-channel reading now runs to 250 us and prints its last three
   chopping-period averages, and a post script extrapolates what is left as a geometric tail. The
   settled rows hold it to 0.02 K.

Step gain from an unsettled reading
   At ss_hot the step bench found the output 1.4% short of the gain before the step. The reading
   before the step, at 165 us, was 0.24 mV above its settled value, which is 0.9% of the 28 mV step,
   and a run with zero delta-VBE gives zero output, so the channel has no offset to explain the
   rest. The step row now compares the output 100 us after the step, instant by instant, with a
   second run that has the step from power-up, and reads 0.043 K at ss_hot (schematic).

Loop bench with twelve fixtures
   With twelve fixtures (four states, three excitations) the loop bench's operating point failed
   both gmin and source stepping, and the transient operating point ran for more than ten minutes.
   A shunt of 1 TOhm from every node (``.option rshunt``) finds it in two seconds. Its pole with the
   0.5 pF of Cfb is below 1 Hz, far under the 100 Hz where the bench reads the loop gain.

Bench time-outs in CI
   The previous CI run did not end within its 7200 s. signoff had killed the temperature bench's
   runs at tt and ff_hot after 60 minutes, because sixteen ngspice runs shared eight cores and a 250
   us run then took 25 to 45 minutes. CI now runs the configurations side by side, and in its first
   such run the preamplifier gain bench (30 minutes) and the filter start-up bench (10 minutes)
   timed out in turn, while the whole channel's runs took 40 to 50 minutes each. Each whole-channel
   run now has 90 minutes and its command bench 180, and the two block benches 120 and 60. At the
   tighter solver tolerance a whole-channel run took 32 to 51 minutes beside the others, so the
   function bench, a single run, has 90 minutes as well. The clean-clone run of ``.ci/run`` on
   3b72f24 ended green in 5754 s, against 5272 s for the landing run before the tolerance changed.
   It is not near the 30 minutes that the specification aims CI at. The whole channel has 30 runs of 250 to
   280 us, each about 12 minutes on a core of its own, and the temperature bench repeats its four
   runs at ss_cold and ss_hot because both corners sweep the same temperatures.
   The model bench adds five runs (tt for the noise, and 27 C at each corner for the agreement), each
   a whole-channel run at a 20 ns step beside its block runs, about 9 minutes on free cores and 8 to
   15 minutes in CI. The clean-clone run on 5c56903 ended green in 6367 s.

Chopped sequence lost in the solver's scatter
   The preamplifier gain bench's post script failed at tt in one blocks run and at ff_hot in
   another, because in a run without pulses the last three samples changed by 0.5 to 5 ppm with no
   alternating sign, and the three-sample estimate refused them. Changes that small are the solver's
   own scatter on a 0.26 V output. When both are within 10 ppm the estimate now takes the midpoint
   of the last two samples, which moves a temperature's gain by at most 5 ppm and the fit error by
   about 0.002 K. Larger changes that do not alternate still fail.

A headroom listing that could not fail
   ``signoff sim`` exits 0 even when a deck prints no figure, so ``make headroom`` passed whatever the
   benches did. The target now looks for each bench's main figure in its output and fails without
   it.

Results table that passed a missing corner
   signoff leaves a figure that is not finite, such as an unbounded settling tail, out of
   spec/values.csv. tools/results_table.py judged a row only on the values it found, so a settled row
   that failed at ss and passed at tt and ff_hot would have been listed as met. It also took a
   statistic's "tt, sigma/mean of 30 samples" as a corner of its own and failed on a stretch row
   with no figure. A corner that the row runs at but that has no value is now shown as a miss, the
   corners come from each configuration, and a statistic sits under its corner. Each case has a
   test in tests/test_results_table.py.

Results table that could not read a row under conditions
   ``model_agreement`` runs at 27 C at each corner, and signoff writes its values under "tt temp=27"
   and the like. tools/results_table.py took that whole text as a corner, so the first table of the
   clean-clone run on 5c56903 showed the row with no value at the four corners and as missed,
   where signoff had it met. The table now takes the corner from the first word and shows the worst
   of several conditions at a corner. It also labels the model's, the logic's and the flow's rows by
   what they ran on, instead of "extracted core". Each case has a test in
   tests/test_results_table.py.

CI time
-------

The clean-clone runs of ``.ci/run`` on 3b72f24, 5c56903 and 8775b21 took 84 to 106 minutes of the
120 that a landing allows. signoff's report gives a time for each check but not for each bench, so
``.ci/run`` now prints each configuration's time and, from the start and end of every run folder,
each bench's (``tools/bench_times.py``). Those times did not exist before, so the figures before the
change below come from single runs of the same decks on this machine.

Where the time went
   A whole-channel run of 250 us at tt with a 5 ns largest step made 274404 Newton iterations over
   85638 accepted and 11303 rejected time points, on 1943 equations, in 652 s of analysis beside
   one other run (ngspice's ``rusage``). Loading the devices took 431 s, factoring 101 s and solving
   25 s. The 5 ns limit alone forces 50000 points, and most of the rest come in short steps after
   the breakpoints of CLK's edges and the switching in each half period: in one chopping period at a
   20 ns step, 1491 of 2191 points are shorter than 1 ns and 951 lie within 25 ns of a CLK edge. The
   same run takes 11 minutes on a core beside one other run and about 1.4 times as long per
   iteration when the machine is full. The whole channel had 35 such runs in CI, and the model
   bench's two chopped preamplifier runs of 88 us at a 1 ns step took 25 minutes each beside the
   others, as long as a whole-channel run.

Largest step and tolerance
   ============================  =========  ==========  ==========  ================================
   run (250 us)                  corner     iterations  points      reading
   ============================  =========  ==========  ==========  ================================
   5 ns, reltol 3e-4             tt         274404      85638       430.2885 mV
   20 ns, reltol 3e-4            tt         205514      51460       within 3.5 uV of 5 ns
   20 ns, reltol 3e-4            ss_hot     200754      50398       within 1.2 uV of 5 ns
   20 ns, reltol 3e-4            ss_cold    224882      61125
   20 ns, reltol 1e-3            ss_hot     155184      39454       14 to 241 uV off the 5 ns run
   20 ns, reltol 1e-3            ss_cold    173082      49141       72 to 255 uV off 3e-4
   20 ns, gear                   tt         248409      62300
   20 ns, CLK edges of 5 ns      tt         199887      49204
   ============================  =========  ==========  ==========  ================================

   Every whole-channel deck now runs at a 20 ns step and reltol 3e-4. The looser tolerance took 23%
   fewer iterations but let the readings at ss wander again, by up to 0.18 K. Gear integration cost 21% more,
   and slower CLK edges saved only 3%, so neither was taken. Since the bias pulse acts inside the
   plate short, on the DC error alone, the coarser step no longer blurs it, unlike the 20 ns runs
   recorded under Output wander with a coarse time step.

Time to a settled reading
   Hold lasts 48.5 us, and the filter then rises from zero with a ringing tail. The 20 ns runs were
   within 7 uV (0.005 K) of their 250 us value from 183 us at tt and ss_cold and from 202 us at
   ss_hot, and their chopping period ending at 221 us read 0.8, 3.0 and 4.4 uV from it. The decks
   now end at 220 us. A shorter hold was read against the specification before it was built (see
   the design review) and was not built, because the virtual grounds' common mode at ss_cold and the
   filter's start-up need most of the present hold. The step bench applies its step at 130 us
   instead of 170 us and ends at 240 us. Both of its runs carry the last of the power-up's tail, the
   static run's 7% larger, so it cancels in the difference (0.0018 K at tt against 0.0013 K
   before, ``signoff sim`` of ``step``).

Chopped preamplifier runs of the model
   With trtol 1 the model's chopped preamplifier runs read the gain within 7 ppm of a 1 ns step at
   a 5 ns largest step (7 samples of both runs at tt), and the pulses' factor within 7 ppm. They now
   run at 5 ns. The preamplifier gain bench of signoff/blocks.toml did not: at 5 ns its samples
   stopped alternating as a chopped sequence, and its post script refused them, so it stays at 1 ns.

Workers and packing
   The supply, step and ripple benches run their runs side by side, and the temperature bench two
   at a time. The three configurations still run side by side. In the clean-clone run on f31bfc4,
   with the temperature bench at four workers, about 30 ngspice runs shared the eight cores for the
   first hour, and a whole-channel run then took about 13 CPU minutes against 11 beside one other
   run, so the bench is back at two. signoff starts the benches in the order of their rows, so the
   model bench's conditions, the longest chains, began only 100 minutes into that run, when the
   temperature, mismatch, deadband and step benches had freed their places. ``.ci/run`` therefore
   gives the whole-channel configuration 12 jobs, so that they start while the others run. The
   clean-clone run on e1f867b below was the first with it.

What cannot be cut
   Benches share no results, so some runs repeat others. The function bench's run is one of the
   temperature bench's at each corner, ss_cold and ss_hot repeat the temperature bench's four runs,
   and signoff runs the model bench at tt twice, once for the noise and once at 27 C for the
   agreement, because the rows name the corner and the temperature apart.

The clean-clone run on f31bfc4 began at 11:54:51. Its whole-channel configuration still held the
crossing ff_hot_1v62 and the supply bench, 48 whole-channel runs in all. The run took 136 minutes
(966 CPU minutes), and the whole-channel configuration 8145 s of it. At 13:43, 108 minutes in, it
was still running the model bench at four of its six conditions and the function bench at four
corners, and the supply bench had not started. It ended in SIGNOFF FAIL with exactly the rows that
signoff/pending now holds for it, under isoblank and range. The blocks configuration ended in SIGNOFF OPEN after 4220 s and
preamp_core after 1602 s. With the whole channel past CI's 120 minutes, the crossing and the supply bench moved to
benches/range.toml, which ``make range`` runs, and CI keeps the four locked corners. The blocks
configuration's benches in that run, from ``tools/bench_times.py`` (busy minutes add up every run's
length on the shared machine, span runs from a bench's first start to its last end):

=================  ====  =========  =========  =======
bench              runs  busy min   span min   longest
=================  ====  =========  =========  =======
filter_hold        8     153.8      39.7       22.0
preamp_gain        3     151.5      51.1       50.8
oneshot            8     135.2      17.1       17.1
drivers            8     42.5       11.3       6.1
loop_preamp        8     17.9       3.6        3.6
loop_filter        8     2.4        0.6        0.4
=================  ====  =========  =========  =======

The whole-channel configuration's benches that had ended by 13:55, 120 minutes in, from the same
tool (the model and supply benches were still running):

=================  ====  =========  =========  =======
bench              runs  busy min   span min   longest
=================  ====  =========  =========  =======
temperature        5     307.5      63.4       63.4
mismatch           30    196.7      64.2       8.3
step               5     145.9      36.7       30.4
function           5     99.0       36.1       23.1
deadband           5     48.2       11.0       9.9
ripple             1     33.4       33.4       33.4
power              1     7.3        7.3        7.3
flow               1     5.7        5.7        5.7
loop_preamp        5     3.6        2.2        1.1
=================  ====  =========  =========  =======

Whole-channel figures of that run
   These had been read from the run's logs when it was still going (extracted core):

   ==========================================  ========  ========  ========  ========  ===========
   figure                                      tt        ss_cold   ss_hot    ff_hot    ff_hot_1v62
   ==========================================  ========  ========  ========  ========  ===========
   error after the fit, worse of 27 and 85 C   0.050 K   0.065 K   0.065 K   0.064 K   0.658 K
   step error 100 us after the step            0.0036 K  0.017 K   0.034 K   0.0034 K  0.018 K
   deadband settling, 1 kOhm sense lines       0.92 mV   1.27 mV   3.87 mV   3.58 mV   4.82 mV
   preamplifier phase margin                   74.4 deg  75.5 deg  75.1 deg  72.9 deg  73.3 deg
   preamplifier common-mode phase margin       62.7 deg  64.5 deg  66.4 deg  61.3 deg  64.4 deg
   filter phase margin                         68.8 deg  74.1 deg  71.6 deg  61.2 deg  62.3 deg
   bias start-up                               1.45 us   2.17 us   2.53 us   1.06 us   1.59 us
   gain against 8 (kT/q) ln 8                  +0.004%   -0.387%   -0.330%   +0.353%   -0.123%
   first valid reading after RST_N             143.8 us  153.3 us  172.4 us  124.7 us  124.7 us
   ==========================================  ========  ========  ========  ========  ===========

   At tt the output read 430.2927 mV, the power was 1.534 mW, and the model read 0.0485 K rms of noise, 0.028 K of
   agreement and 0.0023% on the chopped gain. The slope spread was 0.85% (3 sigma of 30). The
   ripple bench read 247.4 uV (0.173 K) for the square and -37.8 uV for the sine at the model's
   worst phase, against the model's 245.4 and -157.0 uV, a ratio of 10.5 against the row's 1. In
   hold the sense lines carried 27 uA from E8 to E1, and 12 nA while chopping. The supply bench read
   0.396 K between 1.62 and 1.98 V at tt and 1.894 K at ff_hot. At 27 C the model
   bench read 0.011 K of agreement at ss and 0.089 K at ff_hot, and -0.0051% and +0.0085% on the
   chopped gain.

The clean-clone run of ``.ci/run`` on e1f867b, with an empty HOME and the four locked corners
alone, ended green in 85 minutes (650 CPU minutes). All three configurations ended in SIGNOFF OPEN,
open only on the rows of signoff/pending.

=============  ========
configuration  time
=============  ========
blocks         3212 s
isoblank       5070 s
preamp_core    1020 s
whole run      5098 s
=============  ========

The temperature bench was the whole channel's longest, 77 minutes from its first run's start to its
last run's end, then the model bench (55), the function bench (49) and the ripple bench (48).

CI is therefore not near the 45 minutes that the plan asks for, nor the specification's 30. The
whole channel's runs are the most of it, each about 11 CPU minutes at a 20 ns step with the machine
full, and the filter's settling after hold sets their length. A faster start of the channel itself
is the lever left, which is a change of the design.
