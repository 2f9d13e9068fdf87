"""Switch drivers of the preamplifier core: phases with an equalizing gap, bias pulse, pass."""
from sheet import PREAMP, Sheet

PORTS = [("io", "VDD"), ("io", "VSS"), ("in", "ph1"), ("in", "ph2"), ("in", "bias_pulse"),
         ("in", "hold"), ("in", "pass"), ("out", "en1"), ("out", "en1_n"), ("out", "en2"),
         ("out", "en2_n"), ("out", "eq"), ("out", "eq_n"), ("out", "rb_en"), ("out", "pass_on"), ("out", "pass_n")]

sheet = Sheet("preamp_drivers", PORTS, **PREAMP)
fet, resistor, capacitor = sheet.fet, sheet.resistor, sheet.capacitor


def inv(name, a, y, wn=0.5, wp=1.0, nf=1, note="logic inverter, near minimum"):
    fet("nfet_01v8", "MN" + name, y, a, "VSS", "VSS", wn, 0.15, nf, note)
    fet("pfet_01v8", "MP" + name, y, a, "VDD", "VDD", wp, 0.15, nf,
        "twice the nMOS width for equal edges")


def nand(name, a, b, y, note):
    stack = "x" + name.lower()
    fet("nfet_01v8", "MN" + name + "A", y, a, stack, "VSS", 1.0, 0.15, 1, note)
    fet("nfet_01v8", "MN" + name + "B", stack, b, "VSS", "VSS", 1.0, 0.15, 1, "series nMOS of the NAND")
    fet("pfet_01v8", "MP" + name + "A", y, a, "VDD", "VDD", 1.0, 0.15, 1, "NAND pull-up, 1 um")
    fet("pfet_01v8", "MP" + name + "B", y, b, "VDD", "VDD", 1.0, 0.15, 1, "NAND pull-up, 1 um")


# At the end of hold R_b must open before the phase changes, or it takes part of the first half
# step with it and leaves the outputs a DC error that the pulses then need hundreds of us to remove.
# Each phase is therefore held on until D_S after hold falls.
inv("HDA", "hold", "hd_a", note="D_S after hold, as DL")
resistor("RHD", "hd_a", "hd_b", "VSS", 38, "0.35", "43 kOhm")
capacitor("CHD", "hd_b", "VSS", 8, 8, note="0.13 pF")
inv("HDB", "hd_b", "hold_d")
inv("HDC", "hold_d", "hold_d_n")

# Phases with an equalizing gap. At each edge the old phase opens at once, the input plates are
# shorted D_S later, and the new phase closes D_S after the short opens at D_L. The bias pulse
# falls inside the short, when the output sits at the middle of its chopped swing, so that R_b
# acts on the DC error alone and the gain does not depend on x.
for k in ("1", "2"):
    inv("PH%sA" % k, "ph" + k, "ph%s_n" % k, note="input buffer")
    inv("PH%sB" % k, "ph%s_n" % k, "p" + k)
    inv("DL%sA" % k, "p" + k, "d%sa" % k, note="D_S: 0.69 R C plus two gates, 3 to 8 ns")
    resistor("RDL" + k, "d%sa" % k, "d%sb" % k, "VSS", 38, "0.35", "43 kOhm")
    capacitor("CDL" + k, "d%sb" % k, "VSS", 8, 8, note="0.13 pF")
    inv("DL%sB" % k, "d%sb" % k, "p%sd" % k)
    inv("LL%sA" % k, "p" + k, "l%sa" % k, note="D_L: about 45 ns, the same R and C kinds")
    resistor("RLL" + k, "l%sa" % k, "l%sb" % k, "VSS", 115, "0.35", "128 kOhm with 0.5 pF")
    capacitor("CLL" + k, "l%sb" % k, "VSS", 15.65, 15.65, note="0.5 pF")
    inv("LL%sB" % k, "l%sb" % k, "a" + k, note="squares the RC edge")
    inv("LL%sC" % k, "a" + k, "a%s_n" % k)
    inv("LS%sA" % k, "a" + k, "s%sa" % k, note="D_S after D_L, as DL")
    resistor("RLS" + k, "s%sa" % k, "s%sb" % k, "VSS", 38, "0.35", "43 kOhm")
    capacitor("CLS" + k, "s%sb" % k, "VSS", 8, 8, note="0.13 pF")
    inv("LS%sB" % k, "s%sb" % k, "b" + k)
    nand("HO" + k, "ph%s_n" % k, "hold_d_n", "p%sh" % k, "the phase, or D_S after hold")
    nand("EN" + k, "p%sh" % k, "b" + k, "en%s_x" % k, "closes D_L + D_S after the edge, opens at once")
    inv("ED%sA" % k, "en%s_x" % k, "en" + k, 2, 4, 2, note="drives the nMOS gates")
    inv("ED%sB" % k, "en" + k, "en%s_n" % k, 2, 4, 2, note="drives the pMOS gates")
    nand("EQ" + k, "p%sd" % k, "a%s_n" % k, "eq%s_x" % k, "short from D_S to D_L after the edge")
nand("EQ", "eq1_x", "eq2_x", "eq_raw", "short after either edge")
inv("SHA", "eq_raw", "eq_b", 1, 2, note="buffer")
inv("SHB", "eq_b", "eq", 1, 2, 1, note="drives the short's nMOS gate")
inv("SHC", "eq", "eq_n", 1, 2, 1, note="drives the short's pMOS gate")

# pulse former and hold level for R_b
inv("BPA", "bias_pulse", "bp_n", note="input buffer")
inv("BPB", "bp_n", "bp_early")
# The pulse waits about 33 ns, until the output has settled at the middle of its swing. A later
# pulse and short would close the new phase later, and the input pole then misses the deadband.
inv("BPW1", "bp_early", "w1", note="delay: 0.69 R C, about 33 ns")
resistor("RPW", "w1", "w2", "VSS", 88, "0.35", "98 kOhm with 0.5 pF")
capacitor("CPW", "w2", "VSS", 15.65, 15.65, note="0.5 pF")
inv("BPW2", "w2", "bp", note="squares the RC edge")
inv("BPD1", "bp", "q1", note="pulse delay about 2 ns")
resistor("RPD", "q1", "q2", "VSS", 18, "0.35", "21 kOhm with 0.1 pF")
capacitor("CPD", "q2", "VSS", 7, 7, note="0.1 pF")
inv("BPD2", "q2", "q3")
inv("BPD3", "q3", "q4")
nand("PLS", "bp", "q4", "pulse_n", "low for t_p after the rising edge")
inv("HLD", "hold", "hold_n")
inv("PLI", "pulse_n", "pulse")
# The pulse passes only inside the plate short, so the edge at the end of hold, which has no short,
# gets none.
nand("PLE", "pulse", "eq", "pulse_eq_n", "pulse inside the short")
nand("RBE", "pulse_eq_n", "hold_n", "rb_en", "R_b switch on for the pulse or in hold")
inv("PSA", "pass", "pass_n", 1, 2, note="deadband switch driver")
inv("PSB", "pass_n", "pass_on", 1, 2)

# The drivers stay schematic beside the drawn core, so their outputs keep a wire load for the
# route into it, about 150 um of metal.
for net in ("en1", "en1_n", "en2", "en2_n", "eq", "eq_n", "rb_en", "pass_on", "pass_n"):
    sheet.wire_load("CW" + net.upper().replace("_", ""), net, "VSS", "30f",
                    "estimated route into the drawn core")

sheet.save()
