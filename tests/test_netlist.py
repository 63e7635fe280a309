"""The xschem top, netlisted by `make`, has the connectivity of circuit/resvane_vco.spice."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def cards(text):
    """The subcircuit header, instance and resistor lines, upper-cased, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] in "*$":
            continue
        words = line.split()
        if words[0].lower() == ".ends":
            out.append(".ENDS")  # the name after .ends is optional
        elif words[0].lower() == ".subckt" or words[0][0].lower() in "xr":
            out.append(" ".join(w.upper() for w in words))
    return sorted(out)


def test_xschem_top_matches_circuit():
    built = ROOT / "build" / "xschem" / "resvane_vco.spice"
    assert built.is_file(), "build/xschem/resvane_vco.spice is missing: run `make` first"
    assert cards(built.read_text()) == cards((ROOT / "circuit" / "resvane_vco.spice").read_text())


def test_cards_see_a_swapped_port():
    good = ".subckt t A B\nX1 A B c\n.ends\n"
    bad = ".subckt t A B\nX1 B A c\n.ends\n"
    assert cards(good) != cards(bad)


def test_cards_see_a_resistor_moved():
    good = ".subckt t A B\nX1 A N c\nR1 N B mrcvia2 m=10\n.ends\n"
    assert cards(good) != cards(good.replace("m=10", "m=1"))
    assert cards(good) != cards(good.replace("R1 N B", "R1 A B"))


def test_typed_out_chains_match_their_generator():
    import subprocess
    import sys
    mark = "* typed out by: python3 circuit/res_chain.py "
    found = 0
    for path in sorted((ROOT / "circuit").glob("*.spice")):
        lines = path.read_text().splitlines()
        for i, line in enumerate(lines):
            if not line.startswith(mark):
                continue
            args = line[len(mark):].split()
            out = subprocess.run([sys.executable, str(ROOT / "circuit" / "res_chain.py"), *args],
                                 capture_output=True, text=True, check=True).stdout.splitlines()
            assert lines[i + 1:i + 1 + len(out)] == out, f"{path.name}: chain after line {i + 1}"
            found += 1
    assert found == 2, f"expected the tail's two typed-out chains, found {found}"


def subckt_ports(text, name):
    """Ports of `.subckt name` in a netlist, upper-cased, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [w.upper() for w in words[2:] if "=" not in w]
    return None


def instances_of(text, name):
    """Net lists of the instances of subcircuit `name`, upper-cased."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0].lower() == "x" and words[-1].lower() == name:
            out.append([w.upper() for w in words[1:-1]])
    return out


def test_xschem_divider_matches_circuit():
    built = ROOT / "build" / "xschem" / "resvane_div2.spice"
    assert built.is_file(), "build/xschem/resvane_div2.spice is missing: run `make` first"
    ports = subckt_ports((ROOT / "circuit" / "resvane_div2.spice").read_text(), "resvane_div2")
    assert ports == ["VDDD", "VSSD", "EN", "IREF", "CKP", "CKN", "IP", "IN", "QP", "QN"]
    text = built.read_text()
    assert subckt_ports(text, "resvane_div2") == ports
    assert instances_of(text, "resvane_div2") == [ports]


def test_divider_check_sees_a_swapped_pin():
    good = ".subckt resvane_div2 A B\nX1 A B resvane_div2\n.ends\n"
    assert instances_of(good, "resvane_div2") == [["A", "B"]]
    assert instances_of(good.replace("X1 A B", "X1 B A"), "resvane_div2") == [["B", "A"]]
    assert subckt_ports(good.replace("A B\nX1", "B A\nX1"), "resvane_div2") == ["B", "A"]
