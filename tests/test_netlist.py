"""The xschem top, netlisted by `make`, has the connectivity of circuit/resvane_vco.spice."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def cards(text):
    """The subcircuit header and instance lines, upper-cased, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] in "*$":
            continue
        words = line.split()
        if words[0].lower() == ".ends":
            out.append(".ENDS")  # the name after .ends is optional
        elif words[0].lower() == ".subckt" or words[0][0].lower() == "x":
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
