import pytest

from isoblank import measure, run
from model import capacitors

DECK = run.ROOT / "benches/model/capacitors.sp"

# Cin 2 pF and Cfb 0.5 pF a side, with wiring across them, couplings to the other side, between the
# plates and to other nets, and devices that are not capacitors
CORE = """* a core for the array's tests
.subckt other a b
C1 a b 1p
.ends
.subckt preamp_core VDD VSS S1 S8 OUTP_PRE OUTN_PRE
XCINP cinp vgp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
+ MF=1 m=1
Cinp_wire cinp vgp 10f
Cinn cinn vgn 2.01p
Cfbp vgp outn 0.5p
Cfbn vgn OUTP 0.5p
Cross1 cinn vgp 6f
Cross2 cinp vgn 4f
Cback1 outp vgp 3f
Cback2 outn vgn 1f
Cplates cinp cinn 40f
Cground1 cinp VSS 50f
Cground2 cinn x1n 30f
Cvirtual vgp vgn 20f
Cdummy VSS VSS 500f
Cpair vgp x1p 9f
XM1 x1p vgp tail VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=90 nf=12
R1 vgp rbp 750k
.ends
"""


def plain_core(text=CORE):
    # the kit's MIM model is not loaded in the tests, so the unit becomes a plain 2 pF
    return text.replace("XCINP cinp vgp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65\n+ MF=1 m=1",
                        "Cunit cinp vgp 1.99p")


def test_array_keeps_the_capacitors_between_its_nets():
    lines = capacitors.array_subcircuit(CORE).splitlines()
    assert lines[0] == ".subckt preamp_core_array cinp cinn vgp vgn outp outn"
    assert lines[-1] == ".ends preamp_core_array"
    body = lines[1:-1]
    assert body[0] == "XCINP cinp vgp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1"
    assert "Cfbn vgn outp 0.5p" in body
    assert "Cground1 cinp 0 50f" in body
    assert "Cground2 cinn 0 30f" in body
    assert "Cpair vgp 0 9f" in body
    # the dummy, the transistor, the resistor and the other subcircuit stay out
    names = [line.split()[0] for line in body]
    assert "Cdummy" not in names and "XM1" not in names and "R1" not in names and "C1" not in names
    assert len(body) == 14


@pytest.mark.parametrize("text, why", [
    ("C1 a b 1p\n", "no subcircuit"),
    (".subckt preamp_core a b\nC1 cinp vgp 1p\n", "no .ends"),
    (".subckt preamp_core a b\n.ends\n", "no elements"),
    (CORE + CORE, "defined twice"),
    (CORE.replace("Cinn cinn vgn 2.01p", "Cinn cinn 2.01p"), "too short"),
    (CORE.replace("Cfbn vgn OUTP 0.5p", "Cfbn vgx OUTP 0.5p").replace("Cross2 cinp vgn 4f", "")
     .replace("Cback2 outn vgn 1f", "").replace("Cvirtual vgp vgn 20f", "")
     .replace("Cinn cinn vgn 2.01p", ""), "vgn"),
    ("+ W=1\n" + CORE, "continuation"),
    (".subckt preamp_core a\n.subckt inner b\n.ends\n.ends\n", "inside"),
])
def test_array_refuses_a_missing_or_garbled_core(text, why):
    with pytest.raises(ValueError, match=why):
        capacitors.array_subcircuit(text)


def test_the_deck_reads_cin_cfb_and_the_plates(tmp_path):
    array = tmp_path / "array.spice"
    array.write_text(capacitors.array_subcircuit(plain_core()))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    deck = run.deck_from_bench(DECK, header, array, tmp_path / "run")
    figures = measure.parse_figures(run.run_deck(deck, tmp_path / "run", timeout_s=60),
                                    ["cin_ff", "cfb_ff", "plate_ff"])
    # each side's own coupling less the other side's, averaged over the two sides
    assert figures["cin_ff"] == pytest.approx(0.5 * (2000 + 2010 - 6 - 4), rel=1e-6)
    assert figures["cfb_ff"] == pytest.approx(0.5 * (500 + 500 - 3 - 1), rel=1e-6)
    # each plate's own capacitance, the two averaged, and twice the one between the plates
    own_p = 2000 + 4 + 50
    own_n = 2010 + 6 + 30
    assert figures["plate_ff"] == pytest.approx(0.5 * (own_p + own_n) + 2 * 40, rel=1e-6)
