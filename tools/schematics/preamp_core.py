"""Preamplifier core: input chopper, OTA with capacitive feedback, bias resistor and deadband switches."""
from sheet import PREAMP, Sheet

PORTS = [("io", "VDD"), ("io", "VSS"), ("in", "S1"), ("in", "S8"), ("in", "en1"), ("in", "en1_n"),
         ("in", "en2"), ("in", "en2_n"), ("in", "eq"), ("in", "eq_n"), ("in", "rb_en"),
         ("in", "pass_on"), ("in", "pass_n"), ("io", "ibias"), ("in", "vcm_pre"), ("out", "OUTP_PRE"), ("out", "OUTN_PRE")]

MIRROR_L = 1.0
CHOPPER = (16, 4, 32, 8)  # nMOS W, nf, pMOS W, nf
CAP_UNIT = 15.65
LOAD_FINGER = 4.0

sheet = Sheet("preamp_core", PORTS, **PREAMP)
sheet.text(-400, -300, "Cap array, 10 units of 0.5 pF with dummies around. Row 1: A B a B A, row 2: "
           "B A b A B. A = Cin positive, B = Cin negative, a = Cfb positive, b = Cfb negative.", 0.25)
sheet.text(-400, -260, "Cin and Cfb: top plate to the chopper and to the virtual ground respectively.",
           0.25)
fet, resistor, capacitor = sheet.fet, sheet.resistor, sheet.capacitor


def tgate(name, a, b, enable, enable_n, size, models, lengths, note, p_note):
    wn, nfn, wp, nfp = size
    fet(models[0], "MN" + name, a, enable, b, "VSS", wn, lengths[0], nfn, note)
    fet(models[1], "MP" + name, a, enable_n, b, "VDD", wp, lengths[1], nfp, p_note)


# bias and mirrors
fet("pfet_01v8", "MPBIAS", "ibias", "ibias", "VDD", "VDD", 20, MIRROR_L, 2,
    "diode for the 10 uA sunk by the bias block")
fet("pfet_01v8", "MPTAIL", "tail", "ibias", "VDD", "VDD", 120, MIRROR_L, 12,
    "6x: 60 uA pair tail")
fet("pfet_01v8", "MPSRCP", "outp", "ibias", "VDD", "VDD", 300, MIRROR_L, 30,
    "15x: 150 uA second stage, gm6 sets p2 in the gap state. L = 1 quarters its output "
    "conductance, and the whole mirror shares that L so the ratios hold")
fet("pfet_01v8", "MPSRCN", "outn", "ibias", "VDD", "VDD", 300, MIRROR_L, 30, "as MPSRCP")
fet("pfet_01v8", "MPCMT1", "cmt1", "ibias", "VDD", "VDD", 40, MIRROR_L, 4, "2x: 20 uA per CMFB pair")
fet("pfet_01v8", "MPCMT2", "cmt2", "ibias", "VDD", "VDD", 40, MIRROR_L, 4, "2x: 20 uA per CMFB pair")

# first stage
fet("pfet_01v8_lvt", "MPINP", "x1p", "vgp", "tail", "VDD", 90, 1.5, 12,
    "low-Vt pair for room at 0.45 V, well on VDD keeps it saturated at ff_hot")
fet("pfet_01v8_lvt", "MPINN", "x1n", "vgn", "tail", "VDD", 90, 1.5, 12,
    "L = 1.5 halves its output conductance, 30 uA each")
fet("nfet_01v8", "MNLDP", "x1p", "vcmfb", "VSS", "VSS", 3 * LOAD_FINGER, 1.0, 3,
    "load 30 uA from the CMFB, three fingers against its diode's two. Standard Vt: half the output "
    "conductance of low Vt at the same gate area, which keeps the CMFB pole high")
fet("nfet_01v8", "MNLDN", "x1n", "vcmfb", "VSS", "VSS", 3 * LOAD_FINGER, 1.0, 3, "as MNLDP")

# second stage, fingers as wide as the load's
fet("nfet_01v8_lvt", "MN2P", "outp", "x1p", "VSS", "VSS", 18 * LOAD_FINGER, 0.75, 18,
    "150 uA, L = 0.75: longer adds gain but C1 takes the gap-state margin")
fet("nfet_01v8_lvt", "MN2N", "outn", "x1n", "VSS", "VSS", 18 * LOAD_FINGER, 0.75, 18, "as MN2P")
capacitor("CCP", "x1p", "zp", 13.5, 13.5, note="Miller cap about 0.37 pF, GBW about 145 MHz")
capacitor("CCN", "x1n", "zn", 13.5, 13.5, note="as CCP")
resistor("RZP", "zp", "outp", "VSS", 5.0, "1.41", "1.4 kOhm, above 1/gm6: Miller zero in the LHP")
resistor("RZN", "zn", "outn", "VSS", 5.0, "1.41", "as RZP")

fet("nfet_01v8", "MNCLP", "VDD", "vgp", "x1p", "VSS", 0.42, 0.15, 1,
    "anti-latch: off at 0.45 V, lifts x1p if vgp nears VDD and the pair is cut off")
fet("nfet_01v8", "MNCLN", "VDD", "vgn", "x1n", "VSS", 0.42, 0.15, 1, "anti-latch")

# CMFB, sense drains into the diode that biases the loads
fet("pfet_01v8_lvt", "MPCMSP", "vcmfb", "outp", "cmt1", "VDD", 8, 1, 2,
    "long L keeps the DDA linear over the output swing, well on VDD as for the pair")
fet("pfet_01v8_lvt", "MPCMRP", "cmref", "vcm_pre", "cmt1", "VDD", 8, 1, 2, "reference side at vcm_pre")
fet("pfet_01v8_lvt", "MPCMSN", "vcmfb", "outn", "cmt2", "VDD", 8, 1, 2, "as MPCMSP")
fet("pfet_01v8_lvt", "MPCMRN", "cmref", "vcm_pre", "cmt2", "VDD", 8, 1, 2, "as MPCMRP")
fet("nfet_01v8", "MNCMD", "vcmfb", "vcmfb", "VSS", "VSS", 2 * LOAD_FINGER, 1.0, 2,
    "CMFB diode, two fingers of the load. 20 uA keeps its pole clear of the CM crossover")
fet("nfet_01v8", "MNCMR", "cmref", "cmref", "VSS", "VSS", 2 * LOAD_FINGER, 1.0, 2,
    "dummy diode: same VDS on both sides of each pair")

# input chopper
LOW_VT = ("nfet_01v8_lvt", "pfet_01v8_lvt")
HALF = "pMOS half of the gate, twice the nMOS width"
tgate("CH1P", "S1", "cinp", "en1", "en1_n", CHOPPER, LOW_VT, (0.15, 0.35),
      "low-Vt TG: R_on below 1 kOhm at ss_cold, 0.8 to 0.95 V", HALF)
tgate("CH1N", "S8", "cinn", "en1", "en1_n", CHOPPER, LOW_VT, (0.15, 0.35),
      "phase 1: S8 to the negative side", HALF)
tgate("CH2P", "S8", "cinp", "en2", "en2_n", CHOPPER, LOW_VT, (0.15, 0.35), "phase 2: crossed", HALF)
tgate("CH2N", "S1", "cinn", "en2", "en2_n", CHOPPER, LOW_VT, (0.15, 0.35), "as MNCH2P", "as MPCH2P")
EQUALIZER = (8, 2, 16, 4)  # nMOS W, nf, pMOS W, nf
tgate("EQ", "cinp", "cinn", "eq", "eq_n", EQUALIZER, LOW_VT, (0.15, 0.35),
      "plate short between the phases: half a chopper switch, Cin/2 settles in about 1 ns", HALF)

# capacitor array
for i in range(1, 5):
    capacitor("CINP%d" % i, "cinp", "vgp", CAP_UNIT, CAP_UNIT,
              note="0.5 pF unit (W = L from 2 fF/um2 plus perimeter)" if i == 1 else
              "Cin unit, one of four per side")
for i in range(1, 5):
    capacitor("CINN%d" % i, "cinn", "vgn", CAP_UNIT, CAP_UNIT, note="Cin unit, one of four per side")
capacitor("CFBP", "vgp", "outn", CAP_UNIT, CAP_UNIT, note="Cfb, top plate on the virtual ground")
capacitor("CFBN", "vgn", "outp", CAP_UNIT, CAP_UNIT, note="as CFBP")
for i in range(1, 19):
    capacitor("CDUM%d" % i, "VSS", "VSS", CAP_UNIT, CAP_UNIT,
              note="dummy of the ring around the array, both plates on VSS" if i == 1 else "dummy")

# bias resistor, switch on the output side
RB_LENGTH = 674
RB_SEGMENTS = 10
for side in "PN":
    ends = ["vg" + side.lower()] + ["rb%s_%d" % (side.lower(), i) for i in range(1, RB_SEGMENTS)]
    ends.append("rb" + side.lower())
    for i in range(RB_SEGMENTS):
        if i == 0:
            note = "R_b 750 kOhm: 12 fF at each end, R_b C_p about 9 ns" if side == "P" else "as RBP1"
        elif i == 1 and side == "P":
            note = "ten series segments as drawn, so the bank is as tall as the cap array"
        else:
            note = "R_b segment"
        resistor("RB%s%d" % (side, i + 1), ends[i], ends[i + 1], "VSS", RB_LENGTH / RB_SEGMENTS,
                 "0.35", note)
fet("nfet_01v8", "MNRBP", "outn", "rb_en", "rbp", "VSS", 0.42, 0.15, 1,
    "minimum nMOS on the output side, least junction at the switched end")
fet("nfet_01v8", "MNRBN", "outp", "rb_en", "rbn", "VSS", 0.42, 0.15, 1, "as MNRBP")

# deadband switches
STANDARD = ("nfet_01v8", "pfet_01v8")
DEADBAND = (16, 4, 8, 2)  # nMOS W, nf, pMOS W, nf
tgate("DBP", "outp", "OUTP_PRE", "pass_on", "pass_n", DEADBAND, STANDARD, (0.15, 0.15),
      "deadband switch, R_on 45 to 135 Ohm over corners and temperature, against 74 kOhm",
      "pMOS half, below threshold at the 0.3 to 0.6 V it carries")
tgate("DBN", "outn", "OUTN_PRE", "pass_on", "pass_n", DEADBAND, STANDARD, (0.15, 0.15),
      "as MNDBP", "as MPDBP")

# The estimated wire loads (20 fF on vgp, vgn, outp and outn) are gone: ideal capacitors fail LVS,
# and the extracted layout carries the real wiring.

sheet.save()
