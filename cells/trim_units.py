#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_units.py -- types out the binary unit rows of refbuf_trim
# ---------------------------------------------------------------------------
# Prints the bit blocks that stand between the markers in refbuf_trim.spice.
# Run with --check to compare them with the committed cell.
import sys
from pathlib import Path

UNIT = "VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58"
SWITCH = "VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58"
BEGIN = "* begin of rows typed out by trim_units.py"
END = "* end of rows typed out by trim_units.py"


def rows():
    lines = []
    for bit in range(6):
        units = 2**bit
        net = f"bit{bit}"
        lines.append(f"* bit {bit}, {units} unit{'s' if units > 1 else ''}")
        for index in range(units):
            lines.append(f"{f'xu{bit}_{index}':<10} {net:<9} dac_g     {UNIT}")
        lines.append(f"{f'xsa{bit}':<10} {net:<9} {f'D{bit}_B':<9} TRIMA     {SWITCH}")
        lines.append(f"{f'xsb{bit}':<10} {net:<9} {f'D{bit}':<9} TRIMB     {SWITCH}")
        lines.append("")
    return lines[:-1]


def committed():
    text = (Path(__file__).parent / "refbuf_trim.spice").read_text().split("\n")
    return text[text.index(BEGIN) + 1:text.index(END)]


if __name__ == "__main__":
    if sys.argv[1:] == ["--check"]:
        same = committed() == rows()
        print("refbuf_trim unit rows match" if same else "refbuf_trim unit rows differ from trim_units.py")
        sys.exit(0 if same else 1)
    print("\n".join(rows()))
