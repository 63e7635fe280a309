"""Types out a folded poly resistor as its drawn segments in series, for the block netlists.

    python3 circuit/res_chain.py NAME A B BODY COUNT L [MODEL]

prints COUNT instances NAME1..NAMEcount of MODEL (default sky130_fd_pr__res_high_po_0p35) with
length L um from node A to node B through the nodes name1..name(count-1), bodies on BODY. The
lines go into the block's netlist under a comment that repeats the command.
"""

import sys

MODEL = "sky130_fd_pr__res_high_po_0p35"


def chain(name, a, b, body, count, length, model=MODEL):
    if count < 1:
        raise ValueError("a chain needs at least one segment")
    if not length > 0:
        raise ValueError("the segment length must be positive")
    nodes = [a] + [f"{name.lower()}{k}" for k in range(1, count)] + [b]
    return [f"X{name}{k + 1} {nodes[k]} {nodes[k + 1]} {body} {model} l={length:g}"
            for k in range(count)]


def main(argv):
    if len(argv) not in (6, 7):
        raise SystemExit(__doc__)
    name, a, b, body, count, length = argv[:6]
    lines = chain(name, a, b, body, int(count), float(length), *argv[6:])
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
