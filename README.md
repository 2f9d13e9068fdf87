# Isoblank

Isoblank is a fast temperature-sensing channel for the hot spots of a power-management chip, on
SKY130. Two remote substrate PNPs go in, and a differential PTAT voltage of 8 (kT/q) ln 8 comes out,
about 1.434 mV/K or 430 mV at 27 C. It follows a 20 K step within 100 us while a buck converter
switches at 2.1 MHz beside it.

The channel is a capacitively coupled chopper amplifier with a deadband. A 1:8 PMOS mirror biases the
two PNP arrays over force lines, and the emitters are read over separate sense lines. An input chopper
turns delta-VBE into a 105 kHz square wave (the converter clock divided by 20), a preamplifier with
2 pF input and 0.5 pF feedback capacitors amplifies it by 4 with no resistor in the signal path, and
an active-RC filter demodulates it back to DC. A deadband switch disconnects the filter for about
130 ns after every chopping edge, so the preamplifier's glitch and settling never reach the output.
Because each half chopping period holds exactly ten converter periods, converter interference that
enters after the input chopper demodulates to odd multiples of 105 kHz, where the filter removes it.

```
           F1,F8 (force)                 ph1/ph2       pass           ph1/ph2
 PNP pair <-------------- mirror            |             |               |
 (hot spot)                 ^          +----v-----+  +----v----+   +------v------+
    E1,E8 ----------------------S1,S8->| chopper  |->| OTA with|-->| deadband sw |--> demodulator and
            (sense)         |          | Cin 4:1  |  | Cfb, R_b|   +-------------+    active-RC filter --> OUTP/OUTN
                            |          +----------+  +---------+          ^
                          bias (constant-gm) ------------+-----------> one-shot (t_d = R_t C_t)
 CLK 2.1 MHz, RST_N --> timing logic (divide by 20, ph1/ph2, bias_pulse, hold)
```

doc/datasheet.rst describes the channel for an integrator, with its curves. doc/design_notes.rst
records each design failure with its cause and fix, and doc/design_review.rst the review of the plan.

## Results

The tables come from the clean-clone run of `.ci/run` on commit f31bfc4, which took 136 minutes.
`make results` (tools/results_table.py) wrote them from that run's reports. In that run
signoff/isoblank.toml still held the crossing ff_hot_1v62 and the supply bench, which now run in
benches/range.toml (`make range`), because with them CI did not end within its 120 minutes, so the
first table was written against benches/range.toml. The whole-channel rows run on the extracted
preamplifier core, with its fingers merged, on the other blocks' schematics, and with the logic
driving them through the kit's buffers. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss,
1.62 V, -40 and 125 C, high passives) and ff_hot (ff, 1.98 V, 125 C, low passives), and ff_hot_1v62
(ff, 1.62 V, 125 C, low passives) stands under other corners. A star marks a value that misses its
limit.

| row | limit | tt | ss_cold | ss_hot | ff_hot | other corners | netlist | status |
|---|---|---|---|---|---|---|---|---|
| temperature_error | at most 0.5 K | 0.0501 | 0.0651 | 0.0651 | 0.0637 | 0.6583 * (ff_hot_1v62) | extracted core | missed, pending |
| slope_spread | at most 0.003333 mV/K, sigma/mean | 0.002839 |  |  |  |  | extracted core | met |
| deadband_settling | at most 3 mV | 0.9186 | 1.265 | 3.874 * | 3.576 * | 4.822 * (ff_hot_1v62) | extracted core | missed, pending |
| deadband_settling_stretch | at most 1 mV | 0.9186 | 1.265 * | 3.874 * | 3.576 * | 4.822 * (ff_hot_1v62) | extracted core | stretch missed |
| step_settling | at most 0.25 K | 0.0036 | 0.0173 | 0.0344 | 0.0034 | 0.018 (ff_hot_1v62) | extracted core | met |
| noise | at most 0.04 K rms | 0.04846 * |  |  |  |  | model on the extracted core | missed, pending |
| noise_stretch | at most 0.025 K rms | 0.04846 * |  |  |  |  | model on the extracted core | stretch missed |
| supply_ripple | at most 0.1 K | 0.1726 * |  |  |  |  | extracted core | missed, pending |
| power | at most 4 mW | 1.534 |  |  |  |  | extracted core | met |
| function_typical | -3 to 3 % | 0.003696 |  |  |  |  | extracted core | met |
| function_corners | -6 to 6 % | 0.003696 | -0.3867 | -0.3304 | 0.353 | -0.1226 (ff_hot_1v62) | extracted core | met |
| preamp_stability | at least 60 deg | 74.41 | 75.48 | 75.07 | 72.9 | 73.25 (ff_hot_1v62) | extracted core | met |
| preamp_cm_stability | at least 45 deg | 62.66 | 64.5 | 66.36 | 61.28 | 64.38 (ff_hot_1v62) | extracted core | met |
| filter_stability | at least 55 deg | 68.84 | 74.12 | 71.56 | 61.17 | 62.25 (ff_hot_1v62) | extracted core | met |
| filter_cm_stability | at least 45 deg | 105.7 | 121.8 | 116.4 | 92 | 96.07 (ff_hot_1v62) | extracted core | met |
| bias_startup | at most 20 us | 1.45 | 2.167 | 2.526 | 1.056 | 1.591 (ff_hot_1v62) | extracted core | met |
| model_agreement | at most 0.2 K | 0.0278 | 0.0113 | 0.0113 | 0.0886 | 0.0538 (ff_hot_1v62) | model on the extracted core | met |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL | met |
| flow_setup_slack | at least 0 ns | 9.98 |  |  |  |  | routed netlist | met |
| flow_hold_slack | at least 0 ns | 0.0948 |  |  |  |  | routed netlist | met |
| flow_violations | at most 0 | 0 |  |  |  |  | routed netlist | met |
| model_chopped_gain | -0.1 to 0.1 % | 0.0023 | -0.0051 | -0.0051 | 0.0085 | -0.0109 (ff_hot_1v62) | model on the extracted core | met |
| model_ripple | at most 1 | 10.51 * |  |  |  |  | extracted core | missed, pending |
| first_reading | at most 200 us | 143.8 | 153.3 | 172.4 | 124.7 | 124.7 (ff_hot_1v62) | extracted core | met |
| hold_after_reset | at least 40 us | 48.55 | 48.55 | 48.55 | 48.55 | 48.55 (ff_hot_1v62) | extracted core | met |
| settled_function | at most 0.02 K |  |  |  |  | | | pending, not built |
| settled_temperature | at most 0.02 K |  |  |  |  | | | pending, not built |
| settled_ripple | at most 0.02 K | 0.0005 |  |  |  |  | extracted core | met |
| settled_model | at most 0.02 K | 0.0005 | 0.00012 | 0.00012 | 7e-05 | 0.00028 (ff_hot_1v62) | model on the extracted core | met |
| settled_step | at most 0.02 K |  |  |  |  | | | pending, not built |
| supply_shift | at most 0.05 K | 0.3956 * |  |  | 1.894 * |  | extracted core | missed, pending |
| settled_supply | at most 0.02 K |  |  |  |  | | | pending, not built |

The settled rows that show no value are built. signoff leaves a row's values out of its report when
one of its runs gave none, and these had no bound at ss and at ff_hot_1v62 (design notes, Readings
that wander at ss, attempt 3), so the table tool lists them as not built.

The block rows come from signoff/blocks.toml, on the schematics, where the configuration ended in
SIGNOFF OPEN. The column of other corners gives the worst of the four crossings of supply and
passives.

| row | limit | tt | ss_cold | ss_hot | ff_hot | other corners | netlist | status |
|---|---|---|---|---|---|---|---|---|
| pair_residual | at most 0.25 K | 0.1177 | 0.12 | 0.12 | 0.1223 | 0.1244 (ff_hot_1v62) | schematic | met |
| deadband_bow | at most 3 ns | 0.227 | 0.2541 | 0.2541 | 1.459 | 1.433 (ff_hot_1v62) | schematic | met |
| deadband_supply | at most 20 ns/V | 1.424 | 1.422 | 0.1625 | 0.3045 | 2.192 (ff_hot_passives_high) | schematic | met |
| deadband_symmetry | at most 1 ns | 0.1276 | 0.136 | 0.0701 | 0.128 | 0.1355 (ff_hot_passives_high) | schematic | met |
| deadband_fit | at most 0.05 K | 0.0214 | 0.0385 | 0.0385 | 0.042 | 0.0426 (ff_hot_1v62) | schematic | met |
| chopper_on_resistance | at most 1000 Ohm |  | 833.1 |  |  |  | schematic | met |
| filter_settling | at most 70 us | 43.6 |  |  |  |  | schematic | met |
| filter_loop_fit | at most 0.05 K | 0.0161 | 0.0172 | 0.0172 | 0.0218 | 0.1494 * (ff_hot_1v62) | schematic | missed, pending |
| filter_first_stage_cm_stability | at least 45 deg | 82.24 | 82.43 | 83.52 | 81.54 | 80.64 (ss_hot_passives_low) | schematic | met |
| switch_path_fit | at most 0.05 K | 0.0128 | 0.0265 | 0.0265 | 0.0082 | 0.0355 (ss_hot_passives_low) | schematic | met |
| preamp_time_constant | at most 9 ns | 6.486 |  |  |  |  | schematic | met |
| preamp_open_loop_gain | at least 60 dB | 68.36 | 68.66 | 66.31 | 65.86 | 61.68 (ff_hot_1v62) | schematic | met |
| preamp_loop_fit | at most 0.05 K | 0.1504 * | 0.1831 * | 0.1831 * | 0.1633 * | 1.078 * (ff_hot_1v62) | schematic | missed, pending |
| preamp_stability_crossed | at least 60 deg |  |  |  |  | 70.32 (ss_hot_passives_low) | schematic | met |
| preamp_cm_stability_crossed | at least 45 deg |  |  |  |  | 68.38 (ss_hot_passives_low) | schematic | met |
| preamp_pulse_fit | at most 0.05 K | 0.004 | 0.0039 |  | 0.0056 |  | schematic | met |
| drivers_break_before_make | at least 1 ns | 4.06 | 5.13 | 5.13 | 3.17 | 3.04 (ff_hot_1v62) | schematic | met |
| drivers_pulse_settle | at least 25 ns | 28.2 | 34.16 | 34.16 | 22.64 * | 20.44 * (ss_hot_passives_low) | schematic | missed, pending |
| drivers_pulse_in_short | at least 3 ns | 7.45 | 8.52 | 8.52 | 5.992 | 4.81 (ss_hot_passives_low) | schematic | met |
| mirror_ratio | 7.92 to 8.08 | 7.997 | 7.996 | 7.996 | 7.997 | 7.996 (ff_hot_1v62) | schematic | met |
| filter_startup | at most 40 us | 19.39 | 26.69 | 23.16 | 14.12 | 25.22 (ss_cold_1v98) | schematic | met |

signoff/preamp_core.toml checks the drawn core alone, on its extracted netlist, and ended in SIGNOFF
OPEN in the same run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | other corners | netlist | status |
|---|---|---|---|---|---|---|---|---|
| phase_margin | at least 60 deg | 74.4 | 75.46 |  | 72.89 |  | extracted | met |
| preamp_loop_fit | at most 0.05 K | 0.1678 * | 0.2069 * |  | 0.1801 * |  | extracted | missed, pending |

`make headroom` lists the operating point at ss, 1.62 V and -40 C. The design notes give the time of
each configuration and bench.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | converter clock, 2.1 MHz; only its rising edges are used |
| RST_N | in | reset, active low; it may be released as soon as VDD is final |
| F1, F8 | out | force lines, 10 and 80 uA into the two PNP arrays' emitters |
| S1, S8 | in | sense lines from the same emitters; they carry current only in hold, when both chopper phases tie them together |
| OUTP, OUTN | out | differential output, 8 (kT/q) ln 8, common mode VDD/2 |

A system ties F1 and S1 to E1 at the PNP array (and F8 and S8 to E8). The PNP arrays are the cell
`pnp_pair`, placed at the hot spot.

## Timing

| signal | period | high time | notes |
|---|---|---|---|
| CLK | 476.2 ns | from the converter | |
| ph1 | 9.524 us | 10 CLK | input chopper and demodulator, phase 1 |
| ph2 | 9.524 us | 10 CLK | the complement of ph1; both change on the same CLK edge |
| bias_pulse | 4.762 us | 1 CLK | rises with each phase edge |
| pass | 4.762 us | half period less t_d | from the one-shot, low for t_d after each phase edge; high in hold |
| hold | level | from reset | high from RST_N low until ten half periods (47.6 us) after RST_N rises |

At each phase edge the preamplifier's switch drivers open the old phase at once. About 4 ns later
they short the two input plates (the switch EQ), and the outputs go to the middle of their chopped
swing. The bias pulse of about 3 ns comes about 33 ns after the edge, and passes only while the
plates are shorted, so the bias resistor acts on the outputs' DC error alone and never on the
signal. The short opens about 45 ns after the edge and the new phase closes 4 ns later. The
deadband switch opens with the edge and closes t_d later (128 ns at tt, 100 to 158 ns over the
corners), so both half steps settle in it. The blanked fraction is 2.7% at tt, and the filter's T
network passes 43% of it to the output.

While hold is high both phases are on, the bias resistor is closed and pass is high, so the input
capacitors and the virtual grounds settle to their DC points, and the filter sees the preamplifier's
quiet outputs with its two inputs shorted by the demodulator. At the end of hold the drivers keep
both phases on for about 4 ns more, so that the bias resistor opens before the first half step, and
that edge gets no plate short and no bias pulse. Hold ends on a phase edge, so the first half period
starts from the midpoint of the chopped swing.

## Blocks

| cell | file | contents |
|---|---|---|
| bias | cells/bias.sch | constant-gm beta multiplier on res_high_po with a start-up that turns off, three 10 uA outputs, the front end's reference current, vcm_pre (VDD/4) and vcm_out (VDD/2) |
| mirror | cells/mirror.sch | ten pfet_01v8_lvt units of W = L = 20 um, one to F1 and eight to F8, in common centroid |
| pnp_pair | cells/pnp_pair.sch | 24 pnp_05v5_W3p40L3p40 units per side, interleaved in common centroid in 6 rows of 8 |
| preamp_core | cells/preamp_core.sch, layout/preamp_core.tcl | low-Vt input chopper and plate short, ten 0.5 pF MIM units (Cin 2 pF, Cfb 0.5 pF per side) with 18 dummies, two-stage Miller OTA with CMFB, 750 kOhm bias resistors in ten segments with their switches, deadband switch pair |
| preamp_drivers | cells/preamp_drivers.sch | the core's switch drivers: the phases with their plate short and its RC delays, the bias pulse former, the pass driver |
| oneshot | cells/oneshot.sch | MIM ramp from the bias current against the same current's drop over R_t, 52 short res_high_po segments, so t_d = R_t C_t, with a latch that drives pass |
| filter | cells/filter.sch | demodulator switches, a T network at the input and a fully differential multiple-feedback filter with one two-stage OTA and CMFB |
| timing | rtl/timing.sv | modulo-20 counter, registered ph1, ph2, bias_pulse and hold |
| isoblank | spice/isoblank.spice | the top level; the timing logic runs as its RTL in ngspice's d_cosim with Icarus, between bridges, and drives the analog blocks through four of the kit's sky130_fd_sc_hd__buf_2 on VDD (spice/timing_bridge.spice) |

The leaf cells are xschem schematics and are the sources, edited in xschem. Each sheet is placed by
function with the signal from left to right, and every device carries the reason for its size beside
it. `make netlist` writes their netlists to build/cells. The drivers stay schematic beside the drawn
core, so their outputs carry a 30 fF estimated wire load each.

## Layout

The preamplifier core is drawn by layout/preamp_core.tcl from the kit's Magic device generators, and
`make layout` writes build/layout/preamp_core.gds. `signoff run signoff/preamp_core.toml` checks it
alone: DRC with KLayout's deck and Magic's full rules, LVS with netgen, and the phase margin of the
loop bench on the extracted netlist at tt, ss_cold and ff_hot. The design notes give its figures and
what went wrong on the way.

![Preamplifier core drawn by layout/preamp_core.tcl, pictured by KLayout](doc/preamp_core_klayout.png)

The capacitor array is at the top, between the two R_b banks, with the Miller capacitors and nulling
resistors at the ends. The pMOS of the OTA, with the interdigitated input pair in the middle, form the
upper row of transistors, and the nMOS, the chopper and the switches the lower one.

## Verification

Every row of the specification has a bench in benches/, run by `signoff run signoff/isoblank.toml` at
the four corners of signoff/isoblank.limits.toml (tt; ss at 1.62 V and -40 or 125 C; ff at 1.98 V and
125 C), on the extracted preamplifier core and the other blocks' schematics. `make range` runs
benches/range.toml, which adds the crossing ff_hot_1v62 (ff, 1.62 V, 125 C, low passives), where both
amplifiers have the least loop gain, and the supply bench. CI has no room for it. The temperature,
mismatch, ripple, supply and step benches are Python command benches that run the whole channel once
for each condition, because ngspice's Icarus co-simulation does not survive a second transient in one
session.

The whole-channel benches start from VDD = 0, release the reset as soon as the supply is final, and
drive CLK and RST_N through a source resistance with 1 ns edges. The timing logic's four outputs
reach the analog blocks through the kit's sky130_fd_sc_hd__buf_2 on VDD, as the routed logic would
drive them. The PNP arrays sit at the far end of force lines (50 Ohm, 1 pF) and sense lines (100 Ohm,
1 pF, or 1 kOhm in the step and deadband benches), and each output is loaded with 2 pF. The output
is read at 220 us as its average over one chopping period, as a converter synchronous with the
chopping clock would read it, and its ripple is printed beside it. Each reading also prints its last
three chopping-period averages, and the settled rows hold what their change leaves, extrapolated as
a geometric tail, to 0.02 K. The decks run ngspice at a relative tolerance of 3e-4 and a largest step
of 20 ns, which the design notes show against the earlier 5 ns and 250 us (CI time). The function
bench's post script (benches/power_up.py) also times the first valid reading, the end of the first
chopping period from which every period's average stays within 0.25 K of the settled one. The
temperature bench prints, beside the error after the fit, the pair's part (from delta-VBE at the
sense lines) and the electronics' part (from the output over delta-VBE), each after the same fit.
The step bench runs the channel twice, once with the 3.6 mV step at 130 us and once with it from
power-up, and takes the worst instantaneous difference over one chopping period from 100 us after
the step. Both runs carry the last of the power-up's tail, the static run's 7% larger, so it cancels
in the difference. The supply bench reads the settled output at 1.62 and 1.98 V with the corner's
process and temperature, at tt and at ff_hot. The ripple bench runs the channel quiet, under the
locked 50 mV sine at the phase that the model finds worst, and under a 30%-duty square of the same
50 mV peak, and takes the worse shift. It also runs the model's supply paths (benches/ripple_path.sp,
an `.ac` run of the whole signal path in each static phase, and benches/ripple_oneshot.sp for the
deadband widths) and holds the model's shift against the transistors' in the row model_ripple. The mismatch bench takes each sample's slope at the
channel's output, from the preamplifier's chopped amplitude and the filter's static gain in a
second deck with the same devices, so the same draw. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise row is an estimate from .noise with the model's
folding.

The model of errors and noise is Python in model/, and the `model` bench (benches/channel_model.py)
feeds it at each corner. It runs the blocks that give its parameters (the front end's operating
point and noise, the preamplifier's chopped gain with and without the bias pulses and with the real
filter as its load, its noise and its supply path, the filter's static gain, response and noise, the
deadband widths and both loop benches) and one whole-channel run at 27 C. It prints every gain factor
of the channel, their product against a split of the transistor channel at the sense lines, the
preamplifier's output and the output, the noise of each part, the converter residue, `noise_k_rms`
(10 Hz to 10 kHz, at tt) and `agreement_k` (model against transistors on the output at 27 C). The
design notes give its equations. Records too long for CI are `make model_records`: the output every
5 K from -40 to 125 C, the noise spectrum and the converter residue against the converter's phase
and the deadband widths, written to doc/records. `make datasheet_plots` draws the datasheet's plots
from the last signoff run and those records. It needs matplotlib, which CI does not install because
it does not plot.

The timing logic has two Icarus benches, run by benches/logic.py. benches/logic/timing_bench.sv
compares the outputs with a reference of the sequence a quarter CLK after every rising edge, and
times ph1, ph2, bias_pulse and hold from their own edges. It expects a chopping period of 20 CLK, ten
CLK for each phase, one CLK of bias_pulse from each phase edge, and the end of hold on a phase edge
101 to 102 CLK after RST_N rises. Ten resets fall at seeded random instants, in hold and in the
chopping, on a rising edge and between edges, and three of them are short. benches/logic/timing_reset.sv
starts with RST_N low from time 0 and looks for X or Z on every output 1 ns after every clock edge,
through five resets. benches/flow.py takes the logic through the kit's stock OpenROAD flow on
sky130hd (flow/config.mk and flow/constraint.sdc), with the slow and the fast Liberty in the flow.
It then times the routed netlist with its extracted parasitics in OpenSTA at ss_100C_1v60 and
ff_n40C_1v95, each alone, with a 5% derate, and counts the routing's DRC and antenna violations.
`make logic` and `make flow` run them outside signoff.

signoff/blocks.toml holds the block benches, on schematics. Each gain factor of the channel has a
bench that computes it at -40, 27, 85 and 125 C inside each corner and a row of 0.05 K on the error
that its drift alone leaves after the two-point fit (benches/factor_fit.py): the preamplifier's
and the filter amplifier's closed-loop factor 1/(1 + 1/(A beta)) at the output level they carry and
with their real load, the switches' on-resistance against the filter's input, the bias pulses'
factor on the chopped gain (benches/preamp_gain.sp, with and without the pulses), and the blanking
as the T network passes it (the one-shot bench). The same file holds the PNP pair and its F8/F1
current ratio, the chopper's on-resistance, the filter's step and start-up, the preamplifier's time
constant and gain, and the switch drivers' timing. It also runs at the four crossings of supply and
passives where `make crossings` found a miss. signoff/preamp_core.toml checks the drawn core alone.
`make headroom` prints the operating-point listing at ss, 1.62 V and -40 C. `make crossings` runs the
shortest bench of each block at five crossings of supply, process and passives that the locked
corners leave out, from benches/crossings.toml, which CI does not run. The design notes record its
results under Crossed corners.

Three planted faults check that the benches catch a designer's slip: a front-end mirror with seven
units on F8 (caught by the pair bench's current-ratio row, which the two-point fit would otherwise
hide), a Cin unit wired to the wrong plate in the layout (caught by LVS) and a timing counter that
wraps at 18 and divides by 19 (caught by the logic bench). A fourth, tests/faults/filter_loads_short.patch,
draws the filter's first-stage loads and the devices that mirror them at L = 1 um with the same W/L.
It keeps the DC point and the gain (the filter's static gain moves by 0.07%), and the model's noise
at tt rises from 0.048 to 0.065 K rms (the filter's part from 0.015 to 0.046 K). These figures come
from the model's filter deck run by hand at tt on the patched filter, with the other parts from the
model bench's run at tt on the extracted core, not from signoff. The noise row misses without the
fault, so its [[fault]] entry waits for that row (see Open items).

## Set-up

```
bash .ci/install
make channel test
```

The first command installs the packages that the benches, the model and the tests use (pytest and
numpy), and checks that ngspice with its Icarus bridge, xschem, Icarus Verilog, OpenROAD with its
stock flow, Yosys, OpenSTA, the SKY130 kit in $PDK_ROOT and `signoff` are on the machine. The second netlists the schematics, builds the RTL, runs the whole
channel at typical (it prints the output as `vout_mv` and the temperature it reads as `temp_read_c`),
and runs the project's tests. `.ci/run` does both and then runs `signoff run` on every configuration
in signoff/ and `make headroom`.

The project needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, with its
reason. CI prints it at the end of each run.
