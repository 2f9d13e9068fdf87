"""Deadband oneshot: pass falls at each phase edge and rises t_d = R_t C_t later."""
from sheet import FILTER, Sheet

PORTS = [("io", "VDD"), ("io", "VSS"), ("in", "ph1"), ("in", "ph2"), ("in", "hold"), ("io", "ibias"),
         ("out", "pass")]

N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
# R_t in short segments: each has one end contact of about 409 Ohm with no temperature
# coefficient, so the contacts take half of R_t and cut its drift from the body's 514 ppm/K to
# about 250 ppm/K.
TIMING_R_SEGMENTS = 52
TIMING_R_SEGMENT_L = 0.5
TIMING_C_SIDE = 38.4

sheet = Sheet("oneshot", PORTS, **FILTER)


def fet(model, name, drain, gate, source, bulk, w, l, note):
    sheet.fet(model, name, drain, gate, source, bulk, w, l, note=note)


def inv(name, a, y, wn=1, wp=2, l=0.15, note="logic inverter"):
    fet(N, "MN" + name, y, a, "VSS", "VSS", wn, l, note)
    fet(P, "MP" + name, y, a, "VDD", "VDD", wp, l, note)


def nand(name, a, b, y, note):
    fet(N, "MN" + name + "a", y, a, name + "_s", "VSS", 2, 0.15, note)
    fet(N, "MN" + name + "b", name + "_s", b, "VSS", "VSS", 2, 0.15, "series pair, twice the inverter")
    fet(P, "MP" + name + "a", y, a, "VDD", "VDD", 2, 0.15, note)
    fet(P, "MP" + name + "b", y, b, "VDD", "VDD", 2, 0.15, note)


def nor(name, inputs, y, note):
    top = "VDD"
    for i, a in enumerate(inputs):
        bottom = y if i == len(inputs) - 1 else "%s_s%d" % (name, i)
        fet(P, "MP%s%d" % (name, i), bottom, a, top, "VDD", 2 * len(inputs), 0.15,
            note if i == 0 else "series stack, widened by the input count")
        top = bottom
    for i, a in enumerate(inputs):
        fet(N, "MN%s%d" % (name, i), y, a, "VSS", "VSS", 1, 0.15, note)


# bias and timing elements
fet(PL, "MB0", "ibias", "ibias", "VDD", "VDD", 10, 2, "bias diode, low-Vt for VSG near 0.8 V")
fet(PL, "MB1", "vth", "ibias", "VDD", "VDD", 10, 2, "threshold copy, matched to MB2")
fet(PL, "MB2", "ramp", "ibias", "VDD", "VDD", 10, 2, "ramp copy, matched to MB1")
fet(PL, "MB3", "ctail", "ibias", "VDD", "VDD", 20, 2, "comparator tail, 20 uA")
fet(PL, "MB4", "co2", "ibias", "VDD", "VDD", 20, 2, "second stage load, 20 uA")
for i in range(TIMING_R_SEGMENTS):
    top = "vth" if i == 0 else "rt%d" % i
    bottom = "VSS" if i == TIMING_R_SEGMENTS - 1 else "rt%d" % (i + 1)
    sheet.resistor("RT%d" % (i + 1), top, bottom, "VSS", TIMING_R_SEGMENT_L,
                   note="R_t, 52 segments in series, 40.5 kOhm at 27 C" if i == 0 else "")
sheet.capacitor("CT", "ramp", "VSS", TIMING_C_SIDE, TIMING_C_SIDE, note="C_t, sets t_d = R_t C_t")
# Ideal capacitors stand in for the wire load until the layout is extracted.
sheet.wire_load("CWRAMP", "ramp", "VSS", "10f", "estimated wire load, removed once extracted")
sheet.wire_load("CWVTH", "vth", "VSS", "10f", "as CWRAMP")
fet(N, "MR1", "ramp", "rst", "VSS", "VSS", 2, 0.15, "ramp reset while pass is high")
fet(N, "MR2", "ramp", "holdb", "VSS", "VSS", 2, 0.15, "ramp reset in hold")

# comparator
fet(PL, "MC1", "cd1", "ramp", "ctail", "ctail", 8, 0.5, "low-Vt pair, inputs near 0.4 V")
fet(PL, "MC2", "cd2", "vth", "ctail", "ctail", 8, 0.5, "low-Vt pair, inputs near 0.4 V")
fet(NL, "MC3", "cd1", "cd1", "VSS", "VSS", 2, 0.5, "low-Vt load keeps MC2 saturated")
fet(NL, "MC4", "cd2", "cd1", "VSS", "VSS", 2, 0.5, "low-Vt load keeps MC2 saturated")
fet(NL, "MC5", "co2", "cd2", "VSS", "VSS", 4, 0.5, "twice MC4 at twice the current, no offset")
inv("T", "co2", "trip", note="comparator output")

# phase and hold buffers
inv("1a", "ph1", "ph1n")
inv("1b", "ph1n", "p1")
inv("2a", "ph2", "ph2n")
inv("2b", "ph2n", "p2")
inv("Ha", "hold", "holdn")
inv("Hb", "holdn", "holdb")
inv("1c", "p1", "p1x", 0.5, 1, 1, "slow inverter, edge pulse width")
inv("1d", "p1x", "p1d", 0.5, 1, 1, "slow inverter, edge pulse width")
inv("2c", "p2", "p2x", 0.5, 1, 1, "slow inverter, edge pulse width")
inv("2d", "p2x", "p2d", 0.5, 1, 1, "slow inverter, edge pulse width")

# edge pulse and latch
nand("A1", "p1", "p2d", "a1", "phase 1 start")
nand("A2", "p2", "p1d", "a2", "phase 2 start")
nand("E", "a1", "a2", "edge", "edge pulse, high in hold too")
nor("Q", ["edge", "holdb", "qn"], "q", "reset-dominant latch")
nor("QN", ["trip", "q"], "qn", "latch set by the trip")
nor("O1", ["q", "holdb"], "qb", "pass is high in hold, so the filter's input is never left floating")
inv("O2", "qb", "pass", 2, 4, note="drives the gate pair, about 50 fF")

# The ramp reset turns off at once with pass and on a few ns after it, so that the trip pulse completes.
inv("R1", "pass", "passx", 0.5, 1, 1, "slow inverter, reset delay")
inv("R2", "passx", "passd", 0.5, 1, 1, "slow inverter, reset delay")
nand("R3", "pass", "passd", "rstn", "reset after the delayed pass")
inv("R4", "rstn", "rst", 1, 2)

sheet.save()
