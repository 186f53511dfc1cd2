# ---------------------------------------------------------------------------
# devices.py -- kit devices from Magic's sky130 generators
# ---------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db

PITCH_UM = 200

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
