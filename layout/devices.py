# ---------------------------------------------------------------------------
# devices.py -- kit devices from Magic's sky130 generators
# ---------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db

PITCH_UM = 200


# Layout units: um on the 5 nm grid, in database units of 1 nm
def dbu(value):
    return int(round(value * 200)) * 5


def um(value):
    return value / 1000.0


class Shapes:
    """Boxes on (layer, datatype) pairs of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, spec, x0, y0, x1, y1):
        box = db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))
        self.cell.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size):
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

TCL_HEAD = """\
drc off
load devices -force
"""

TCL_TAIL = """\
gds write {gds}
quit -noprompt
"""


def _tcl_value(value):
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def generate(layout, specs, workdir):
    """Run Magic once on specs [(name, generator, {param: value})] and read
    the cells into layout. Returns {name: cell}."""
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, "devices.tcl")
    gds = os.path.join(workdir, "devices.gds")
    log = os.path.join(workdir, "magic.log")

    # Generator script
    lines = [TCL_HEAD]
    for index, (name, generator, params) in enumerate(specs):
        words = " ".join(f"{key} {_tcl_value(value)}" for key, value in params.items())
        lines.append(f"box {index * PITCH_UM}um 0 {index * PITCH_UM}um 0")
        lines.append(f"magic::gencell sky130::sky130_fd_pr__{generator} {name} {words}")
    lines.append(TCL_TAIL.format(gds=os.path.abspath(gds)))
    with open(script, "w") as handle:
        handle.write("\n".join(lines))

    # Magic run, with nothing left from an earlier one
    for stale in (gds, os.path.join(workdir, "devices.mag")):
        if os.path.exists(stale):
            os.remove(stale)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, os.path.abspath(script)],
                       cwd=workdir, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)
    if not os.path.exists(gds) or os.path.getsize(gds) == 0:
        raise RuntimeError(f"Magic wrote no GDS, see {log}")

    # Cells by placement order
    layout.read(gds)
    top = layout.cell("devices")
    placed = sorted(top.each_inst(), key=lambda inst: inst.trans.disp.x)
    if len(placed) != len(specs):
        raise RuntimeError(f"Magic placed {len(placed)} of {len(specs)} devices, see {log}")
    cells = {name: inst.cell for (name, _, _), inst in zip(specs, placed)}
    layout.delete_cell(top.cell_index())
    return cells


def write(layout, cell, gds_path):
    """Write cell and its devices alone to gds_path."""
    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(gds_path, options)

