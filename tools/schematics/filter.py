"""Demodulating active-RC filter: phase switches and a differential biquad around a two-stage OTA."""
from sheet import FILTER, Sheet

PORTS = [("io", "VDD"), ("io", "VSS"), ("in", "INP"), ("in", "INN"), ("in", "ph1"), ("in", "ph2"),
         ("io", "ibias"), ("in", "vcm_out"), ("out", "OUTP"), ("out", "OUTN")]

N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
OHMS_PER_UM = 491.36  # res_high_po_0p69, per um of length

# third order: real pole near 78 kHz, biquad f0 17 kHz and Q 0.57
# R1 + R4 is 550 Ohm below the old R1 to keep the DC gain, because the split adds one end contact.
R1 = 31.7e3
R4 = 42.75e3
R2 = 151.8e3
R3 = 75e3
C1_SIDE, C1_UNITS = 50, 13
C2_SIDE, C2_UNITS = 41, 12
C3_SIDE, C3_UNITS = 50, 15
# OTA
PAIR_W, PAIR_L = 100, 2
LOAD_W, LOAD_L = 64, 16
OUTPUT_W, OUTPUT_L = 512, 16
COMMON_MODE_R = 1e6
COMMON_MODE_BYPASS_SIDE = 50
NULLING_R = 4e3
MILLER_SIDE = 70.5
SENSE_R = 500e3
SENSE_SIDE = 11
SWITCH_W, SWITCH_L = 60, 0.15

sheet = Sheet("filter", PORTS, **FILTER)


def resistor(name, plus, minus, ohms, note):
    length = ("%.2f" % (ohms / OHMS_PER_UM)).rstrip("0").rstrip(".")
    sheet.resistor(name, plus, minus, "VSS", length, note=note)


def capacitor(name, top, bottom, side, units, note):
    sheet.capacitor(name, top, bottom, side, side, units, note)


def fet(model, name, drain, gate, source, bulk, w, l, note):
    sheet.fet(model, name, drain, gate, source, bulk, w, l, note=note)


def inv(name, a, y, wn, wp, note):
    fet(N, "MN" + name, y, a, "VSS", "VSS", wn, 0.15, note)
    fet(P, "MP" + name, y, a, "VDD", "VDD", wp, 0.15, note)


# phase drivers and demodulator
inv("1a", "ph1", "ph1n", 1, 2, "phase buffer")
inv("1b", "ph1n", "ph1b", 2, 4, "drives two switch gates")
inv("2a", "ph2", "ph2n", 1, 2, "phase buffer")
inv("2b", "ph2n", "ph2b", 2, 4, "drives two switch gates")
SWITCH = ("R_on 15 to 35 Ohm. The off switch leaks below 1 pA at 125 C, because its gate sits "
          "at least 0.3 V below both ends")
fet(N, "MS1", "INP", "ph1b", "dp", "VSS", SWITCH_W, SWITCH_L, SWITCH)
fet(N, "MS2", "INN", "ph1b", "dn", "VSS", SWITCH_W, SWITCH_L, SWITCH)
fet(N, "MS3", "INP", "ph2b", "dn", "VSS", SWITCH_W, SWITCH_L, SWITCH)
fet(N, "MS4", "INN", "ph2b", "dp", "VSS", SWITCH_W, SWITCH_L, SWITCH)

# input pole and biquad network
resistor("R1P", "dp", "yp", R1, "input resistor, with R4 sets the gain R2/(R1 + R4)")
resistor("R1N", "dn", "yn", R1, "input resistor, with R4 sets the gain R2/(R1 + R4)")
resistor("R4P", "yp", "xp", R4, "second part of the input resistor, real pole with C3")
resistor("R4N", "yn", "xn", R4, "second part of the input resistor, real pole with C3")
capacitor("C3", "yp", "yn", C3_SIDE, C3_UNITS,
          "differential C3, real pole near 78 kHz, bridges the deadband notches")
resistor("R2P", "xp", "OUTN", R2, "feedback resistor, trims the channel to 8 (kT/q) ln 8 at 27 C")
resistor("R2N", "xn", "OUTP", R2, "feedback resistor, trims the channel to 8 (kT/q) ln 8 at 27 C")
resistor("R3P", "xp", "vgp", R3, "sets Q with C1, noise x1.49 at the input")
resistor("R3N", "xn", "vgn", R3, "sets Q with C1, noise x1.49 at the input")
capacitor("C1", "xp", "xn", C1_SIDE, C1_UNITS, "differential C1, f0 17 kHz and Q 0.57")
capacitor("C2P", "OUTN", "vgp", C2_SIDE, C2_UNITS, "integrating C2, f0 17 kHz")
capacitor("C2N", "OUTP", "vgn", C2_SIDE, C2_UNITS, "integrating C2, f0 17 kHz")

# bias
fet(PL, "MB0", "ibias", "ibias", "VDD", "VDD", 40, 4,
    "bias diode, 10 uA, low-Vt and wide for VSG near 0.7 V, L = 4 as the output sources")
fet(PL, "MT", "tail", "ibias", "VDD", "VDD", 80, 4, "input pair tail, 20 uA")
fet(PL, "MB5", "nbias", "ibias", "VDD", "VDD", 40, 4, "10 uA into the NMOS bias diode")
fet(N, "MNB", "nbias", "nbias", "VSS", "VSS", 20, 2, "NMOS bias diode, low overdrive")

# first stage
PAIR = "low-Vt pair for 0.6 V inputs, large area for 1/f noise"
LOAD = "low-Vt load, 10 uA, long for low 1/f noise, W/L = 4 keeps the pair saturated at 125 C"
fet(PL, "M1", "a1", "vgp", "tail", "tail", PAIR_W, PAIR_L, PAIR)
fet(PL, "M2", "a2", "vgn", "tail", "tail", PAIR_W, PAIR_L, PAIR)
fet(NL, "M3A", "a1", "cmn", "VSS", "VSS", LOAD_W, LOAD_L, LOAD)
fet(NL, "M3B", "a2", "cmn", "VSS", "VSS", LOAD_W, LOAD_L, LOAD)
resistor("RCA", "a1", "cmn", COMMON_MODE_R, "first stage common mode, diode for common mode only")
resistor("RCB", "a2", "cmn", COMMON_MODE_R, "first stage common mode, diode for common mode only")
capacitor("CCMA", "a1", "cmn", COMMON_MODE_BYPASS_SIDE, 1,
          "5 pF across RCA, so the load gates follow a common-mode step at once")
capacitor("CCMB", "a2", "cmn", COMMON_MODE_BYPASS_SIDE, 1, "as CCMA")

# At power-up in hold the first stage can settle with its inputs near VDD and the pair cut off.
fet(N, "MNCLA", "VDD", "vgp", "a1", "VSS", 2, 0.5,
    "anti-latch: off at the 0.6 V inputs; with vgp near VDD it feeds the load more than 1/8 of "
    "M7's current, so M6A pulls OUTP down")
fet(N, "MNCLB", "VDD", "vgn", "a2", "VSS", 2, 0.5, "anti-latch, as MNCLA")

# second stage and compensation
fet(NL, "M6A", "OUTP", "a1", "VSS", "VSS", OUTPUT_W, OUTPUT_L, "8 x M3A, so 80 uA")
fet(NL, "M6B", "OUTN", "a2", "VSS", "VSS", OUTPUT_W, OUTPUT_L, "8 x M3B, so 80 uA")
fet(PL, "M7FA", "OUTP", "ibias", "VDD", "VDD", 200, 4,
    "fixed 50 uA of the output current, L = 4 for output resistance at the high output when hot")
fet(PL, "M7FB", "OUTN", "ibias", "VDD", "VDD", 200, 4, "as M7FA")
fet(PL, "M7CA", "OUTP", "pcm", "VDD", "VDD", 80, 4, "common-mode controlled, 40 uA at balance")
fet(PL, "M7CB", "OUTN", "pcm", "VDD", "VDD", 80, 4, "common-mode controlled, 40 uA at balance")
resistor("RZA", "a1", "za", NULLING_R,
         "nulling resistor well above 1/gm of M6A, zero in the left half plane near 5 MHz")
resistor("RZB", "a2", "zb", NULLING_R, "as RZA")
capacitor("CCA", "OUTP", "za", MILLER_SIDE, 1, "Miller capacitor, 10 pF")
capacitor("CCB", "OUTN", "zb", MILLER_SIDE, 1, "Miller capacitor, 10 pF")

# common-mode feedback
resistor("RSA", "OUTP", "cms", SENSE_R, "output common-mode sense")
resistor("RSB", "OUTN", "cms", SENSE_R, "output common-mode sense")
capacitor("CSA", "OUTP", "cms", SENSE_SIDE, 1, "sense zero near 1 MHz")
capacitor("CSB", "OUTN", "cms", SENSE_SIDE, 1, "sense zero near 1 MHz")
fet(NL, "M10", "VDD", "cms", "ctail", "VSS", 40, 0.5, "low-Vt pair, inputs at VDD/2")
fet(NL, "M11", "pcm", "vcm_out", "ctail", "VSS", 40, 0.5, "low-Vt pair, inputs at VDD/2")
fet(N, "M12", "ctail", "nbias", "VSS", "VSS", 40, 2, "common-mode tail, 20 uA")
fet(PL, "MPC", "pcm", "pcm", "VDD", "VDD", 20, 4, "10 uA at balance, 4 x into M7C")

sheet.save()
