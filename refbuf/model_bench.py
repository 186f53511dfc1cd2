# ---------------------------------------------------------------------------
# model_bench.py -- model bench on its own simulations
# ---------------------------------------------------------------------------
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model
from .measure import tian_loop_gain
from .wrdata import MeasureError, read_columns, read_wrdata

CONFIG = "signoff/refbuf.toml"
MISMATCH_DECK = "benches/mismatch.sp"
MISMATCH_FIGURE = "mismatch.vos_mv"
SAMPLED_DIES = 8                # first seeds of the mismatch rows
SAME_DIE_TOLERANCE = 5e-6
LATCH_SEED = 201                # one draw per latch instance
DIE_SEED = 1                    # synthetic dies
DIES = 1000
LEVELS = (0.3, 0.75)
TRIAL_WINDOW = 100e-9           # RST low to STROBE
STEP_START = 100e-9
STEP_STOP = 1.1e-6
FALL_STOP = 2.1e-6
PROBE_STOP = 2.6e-6
FINAL_WINDOW = 100e-9
LATCH_SPAN = 30e-3
LATCH_STROBES = 20
RANGE_LOADS = {0: 6e-12, 1: 12e-12}    # load of a run that names none

# Rc zero of the compensation note, range 0 and range 1, VIN 0.3 V, in MHz
NOTE_ZERO_MHZ = {(0, "tt"): 24.2, (0, "ss_cold"): 19.1, (0, "ff_hot"): 31.9,
                 (1, "tt"): 23.3, (1, "ss_cold"): 18.4, (1, "ff_hot"): 30.8}

LOGIC_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    """Raised when a simulation fails or leaves no output."""


# ---------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------
class Runner:
    def __init__(self, root, folder, header, netlist, load_range=0, cload=6e-12):
        self.root, self.folder = Path(root), Path(folder)
        self.header, self.netlist = Path(header), Path(netlist)
        self.load_range, self.cload = load_range, cload
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=self.root))
        self._logic_cells()

    def _logic_cells(self):
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        text = library.read_text()
        blocks = []
        for cell in LOGIC_CELLS:
            found = re.search(rf"^\.subckt {cell} .*?^\.ends.*?$", text, re.S | re.M | re.I)
            if not found:
                raise BenchError(f"{cell} is not in {library}")
            blocks.append(found.group(0))
        (self.folder / "logic_cells.spice").write_text("\n\n".join(blocks) + "\n")

    def run(self, deck, name, **fields):
        text = (self.root / "benches/model" / deck).read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "RANGE": self.load_range,
                  "CLOAD": f"{self.cload:.6g}", **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
            raise BenchError(f"{deck} keeps a placeholder")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        output = (self.folder / f"{name}.log").read_text(errors="replace")
        errors = [line for line in output.splitlines() if line.lower().startswith("error")]
        if done.returncode != 0 or errors:
            raise BenchError(f"{name}: ngspice failed: {errors[0] if errors else done.returncode}")
        return output


def load_setting(environment):
    """(range, load in F) of the run, from the configuration's parameters."""
    try:
        load_range = int(environment.get("SIGNOFF_RANGE", "0"))
        if load_range not in RANGE_LOADS:
            raise ValueError
        cload = float(environment.get("SIGNOFF_CLOAD", RANGE_LOADS[load_range]))
    except ValueError as error:
        raise BenchError(f"range {environment.get('SIGNOFF_RANGE')} or load "
                         f"{environment.get('SIGNOFF_CLOAD')} is not a load setting") from error
    if not 0 < cload < 100e-12:
        raise BenchError(f"load {cload} F is outside the buffer's ranges")
    return load_range, cload


# ---------------------------------------------------------------------------
# Compensation zero
# ---------------------------------------------------------------------------
def subcircuit_lines(path, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not lines:
        raise MeasureError(f"{Path(path).name} holds no subcircuit {name}")
    return lines


def device_copy(line, ports, kind):
    """The kit device of an instance line, its model and parameters kept,
    on new ports. Returns (copy, model)."""
    words = line.split()
    models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__" + kind)]
    if not words[0].lower().startswith("x") or len(models) != 1:
        raise MeasureError(f"cannot read a {kind} device from '{line}'")
    k = models[0]
    return " ".join([f"x{kind}_copy", *ports, *words[k:]]), words[k].lower()


def parameter(line, name):
    found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", line)
    return float(found.group(1)) if found else None


def compensation_copies(netlist):
    """Copies of the amplifier's Rc (the 1.41 um res_high_po) and Cc (its
    largest MIM capacitor), from the netlist that is simulated."""
    lines = subcircuit_lines(netlist, "refbuf_ota")
    resistors = [line for line in lines if "res_high_po" in line.lower()
                 and ("res_high_po_1p41" in line.lower() or parameter(line, "w") == 1.41)]
    capacitors = [line for line in lines if "cap_mim_m3_1" in line.lower()]
    if len(resistors) != 1:
        raise MeasureError(f"refbuf_ota holds {len(resistors)} resistors 1.41 um wide, not the one Rc")
    if not capacitors:
        raise MeasureError("refbuf_ota holds no MIM capacitor")
    areas = [(parameter(line, "w") or 0) * (parameter(line, "l") or 0) for line in capacitors]
    if sorted(areas)[-1] <= 0 or len(areas) > 1 and sorted(areas)[-2] == sorted(areas)[-1]:
        raise MeasureError("the largest MIM capacitor of refbuf_ota is not one device")
    rc, _ = device_copy(resistors[0], ["rc_end", "0", "0"], "res_high_po")
    cc, _ = device_copy(capacitors[areas.index(max(areas))], ["0", "cc_top"], "cap_mim_m3_1")
    return rc, cc


def read_zero_run(path):
    """(gm5, Rc, Cc) from the lines of zero.sp."""
    values = {}
    try:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words[0] == "v1":
                values[("v1", float(words[1]))] = float(words[2])
            elif words[0] in ("rc", "cc") and len(words) == 2:
                values[words[0]] = float(words[1])
            else:
                raise ValueError(line)
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError(f"{Path(path).name}: cannot read '{error}'") from error
    injected = sorted(key[1] for key in values if isinstance(key, tuple))
    if len(injected) != 2 or "rc" not in values or "cc" not in values:
        raise MeasureError(f"{Path(path).name} must hold Rc, Cc and v1 at two injected currents")
    low, high = injected
    gm5 = (high - low) / (values[("v1", high)] - values[("v1", low)])
    return gm5, values["rc"], values["cc"]


def circuit_zero(runner, corner, log):
    """Zero in Hz of the Rc-Cc branch from the circuit's own gm5, Rc and Cc."""
    rc_copy, cc_copy = compensation_copies(runner.netlist)
    runner.run("zero.sp", "zero", RC_COPY=rc_copy, CC_COPY=cc_copy)
    gm5, rc, cc = read_zero_run(runner.folder / "zero.txt")
    zero = model.compensation_zero(gm5, rc, cc)
    note = NOTE_ZERO_MHZ.get((runner.load_range, corner))
    log.append(f"Rc zero from the circuit {zero / 1e6:.1f} MHz (gm5 {1e3 * gm5:.3f} mS, Rc {rc / 1e3:.3f} kOhm, "
               f"Cc {1e12 * cc:.3f} pF, VIN 0.75 V); compensation note "
               + (f"{note:.1f} MHz at VIN 0.3 V" if note else "gives no value at this corner and range"))
    return zero


# ---------------------------------------------------------------------------
# Mismatch bench
# ---------------------------------------------------------------------------
def mismatch_seeds(root, config=CONFIG):
    """Seeds 1 to N of the rows on the mismatch bench's offset, N being
    their common sample count. Included files are read too."""
    root = Path(root)
    counts, pending, read = set(), [root / config], set()
    while pending:
        path = pending.pop()
        if path in read:
            continue
        read.add(path)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{path}: {error}") from error
        include = table.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        counts |= {row.get("samples") for row in table.get("spec", []) if row.get("figure") == MISMATCH_FIGURE}
    if len(counts) != 1 or not isinstance(min(counts), int) or min(counts) < 3:
        raise MeasureError(f"the rows on {MISMATCH_FIGURE} in {config} must share one sample count "
                           f"of three or more, not {sorted(counts, key=str) or 'none'}")
    return list(range(1, min(counts) + 1))


def mismatch_circuit(path):
    """Lines of a deck between its title line and its control section."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    if len(lines) < 2 or not starts:
        raise MeasureError(f"{path} has no circuit ahead of a control section")
    body = lines[1:starts[0]]
    if not any(line.strip() and not line.lstrip().startswith("*") for line in body):
        raise MeasureError(f"{path} has no circuit ahead of a control section")
    return "\n".join(body)


def pretrim_offsets(runner, seeds, known, circuit):
    """Per input level: the offset at code 32 for every seed, in seed order.
    A seed in known is taken from there, every other one is simulated on the
    mismatch bench's circuit."""
    samples = [known[seed] if seed in known else run_pretrim(runner, seed, circuit, f"pretrim_{seed}")
               for seed in seeds]
    return {level: np.array([sample[level] for sample in samples]) for level in LEVELS}


def same_die(seed, die, circuit):
    """Fails unless the die deck and the mismatch bench's circuit give one
    offset at each input level."""
    for level in LEVELS:
        if not abs(die[level] - circuit[level]) <= SAME_DIE_TOLERANCE:
            raise MeasureError(f"seed {seed} gives another die on the die deck than on {MISMATCH_DECK} "
                               f"at VIN {level} V")


def run_pretrim(runner, seed, circuit, name):
    runner.run("pretrim.sp", name, SEED=seed, CIRCUIT=circuit)
    written, path = runner.folder / "pretrim.txt", runner.folder / f"{name}.txt"
    if not written.is_file():
        raise MeasureError(f"{name} wrote no pretrim.txt")
    os.replace(written, path)
    return read_offsets(path)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read_dac(path):
    """Per input level: (DAC, half step, supply current at code 32)."""
    dac = read_columns(path, 5, rows=len(LEVELS) * (len(model.DAC_CODES) + 1))
    figures = {}
    for level in LEVELS:
        mine = dac[np.isclose(dac[:, 0], level)]
        codes, half = mine[:, 1].astype(int), mine[:, 2]
        if len(mine) != len(model.DAC_CODES) + 1 or not np.all(np.isin(half, (0, 1))) or half.sum() != 1:
            raise MeasureError(f"{path.name} holds {len(mine)} lines at VIN {level} V, "
                               f"not one a code and code 32 with HALF")
        plain = {c: (v, s) for c, h, v, s in zip(codes, half, mine[:, 3], mine[:, 4]) if h == 0}
        if sorted(plain) != sorted(model.DAC_CODES) or codes[half == 1][0] != model.MID_CODE:
            raise MeasureError(f"{path.name} lacks a code at VIN {level} V")
        dac_model = model.dac_from_offsets([plain[c][0] for c in model.DAC_CODES])
        half_step = mine[half == 1, 3][0] - dac_model.mid
        figures[level] = (dac_model, float(half_step), float(plain[model.MID_CODE][1]))
    return figures


def read_die(dac_path, trial_path):
    """Per input level: DAC, half step, supply current, and the three trials
    (residual, swing, start high)."""
    dacs = read_dac(dac_path)
    trials = read_columns(trial_path, 4, rows=6)
    figures = {}
    for level in LEVELS:
        dac, half_step, supply = dacs[level]
        mine = trials[np.isclose(trials[:, 0], level)]
        if len(mine) != 3:
            raise MeasureError(f"trial.txt holds {len(mine)} lines at VIN {level} V, not 3")
        figures[level] = {"dac": dac, "half_step": half_step, "supply": supply, "residuals": mine[:, 2],
                          "swings": mine[:, 3], "start_high": mine[:, 1] == 0}
    return figures


def read_offsets(path):
    """Per input level: the offset at code 32 with HALF low."""
    table = read_columns(path, 2, rows=len(LEVELS))
    if not np.allclose(table[:, 0], LEVELS):
        raise MeasureError(f"{path.name} must hold one line at each input level")
    return dict(zip(LEVELS, table[:, 1]))


def read_latches(path, count):
    vectors = read_wrdata(path)
    names = ["v(strobe)", "v(inp_src)", "v(inn_src)"] + [f"v(cmp{k})" for k in range(count)]
    if list(vectors)[1:] != names:
        raise MeasureError(f"{path.name} must hold {', '.join(names)} in this order")
    time = vectors["scale"]
    supply = vectors["v(strobe)"].max()
    strobes = 50e-9 + 1e-9 + 100e-9 * np.arange(LATCH_STROBES)
    difference = np.interp(strobes - 1e-9, time, vectors["v(inp_src)"] - vectors["v(inn_src)"])
    return [model.latch_offset(difference, np.interp(strobes + 45e-9, time, vectors[f"v(cmp{k})"]) > supply / 2)
            for k in range(count)]


def read_step(path):
    vectors = read_wrdata(path)
    if list(vectors)[1:] != ["v(vin_src)", "v(vout)"]:
        raise MeasureError(f"{path.name} must hold v(vin_src) and v(vout)")
    return vectors["scale"], vectors["v(vin_src)"], vectors["v(vout)"]


def final_value(time, signal, stop):
    inside = (time > stop - FINAL_WINDOW) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the step run holds too few points before its end")
    return float(np.mean(signal[inside]))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def settling(runner, corner, log):
    """(model settling time, transistor settling time, parameters) of the
    0.3 to 0.75 V step into the run's load."""
    zero = circuit_zero(runner, corner, log)
    runner.run("loop.sp", "loop")
    tian = read_wrdata(runner.folder / "tian.txt")
    names = ["ac1.v(fb)", "ac1.i(vtian)", "ac2.v(fb)", "ac2.i(vtian)"]
    if list(tian)[1:] != names:
        raise MeasureError("tian.txt must hold the two probe runs")
    frequency = tian["scale"].real
    gain = tian_loop_gain(*(tian[n] for n in names))
    poles = model.fit_loop_gain(frequency, gain)
    held = model.fit_loop_gain(frequency, gain, zero=zero)

    runner.run("noise.sp", "noise")
    network = read_wrdata(runner.folder / "input.txt")
    input_pole = model.fit_input_pole(network["scale"].real, network["v(vin)"])
    spectrum = read_wrdata(runner.folder / "noise.txt")
    noise_sigma = model.trial_noise(spectrum["scale"], spectrum["onoise_spectrum"], TRIAL_WINDOW)

    runner.run("step.sp", "step")
    time, source, vout = read_step(runner.folder / "step.txt")
    rate = model.slew_rate(time, vout, FALL_STOP, PROBE_STOP)
    final = final_value(time, vout, STEP_STOP)
    measured = model.settling_time(time, vout, STEP_START, final, STEP_STOP)

    # Rc at about 14.6/gm5 pulls the Rc-Cc branch's third pole down to three
    # to five times the unity-gain frequency, where it pairs with the output
    # pole. Leaving it out shortens the 0.1% time by 8% at ff_hot and by 1 to
    # 2% at tt and ss_cold, so the model keeps it. The form without it is
    # logged for comparison.
    # The fit with the circuit's zero held matches the loop gain as closely
    # but settles 16 to 27% slower than the transistors, whose tail decays
    # faster than the small-signal crossover gives, so the free fit stays
    # the model and the held one is logged beside it.
    grid = np.arange(0, STEP_STOP, 0.2e-9)
    drive = np.interp(grid, time, source)
    times = {}
    for label, parameters, third in (("three poles", poles, True), ("two poles", poles, False),
                                     ("circuit zero", held, True)):
        response = model.step_response(grid, drive, parameters, input_pole, rate, third)
        times[label] = model.settling_time(grid, response, STEP_START, final_value(grid, response, STEP_STOP))
    for label, fit in (("free", poles), ("circuit zero held", held)):
        log.append(f"loop gain fit, {label}: A0 {fit[0]:.1f}, p1 {fit[1]:.4g} Hz, zero {fit[2]:.4g} Hz, "
                   f"output and third pole at {fit[3]:.4g} Hz with Q {fit[4]:.3f}")
    log.append(f"input pole {input_pole:.4g} Hz, slew rate (0.3 to 0.6 V probe step) {rate / 1e6:.3g} V/us")
    log.append(f"settling, transistors {1e9 * measured:.2f} ns, model {1e9 * times['three poles']:.2f} ns, "
               f"model without the third pole {1e9 * times['two poles']:.2f} ns, "
               f"model with the circuit's zero {1e9 * times['circuit zero']:.2f} ns")
    log.append(f"noise of one trial, input-referred, estimate from .noise: {1e6 * noise_sigma:.1f} uV rms")
    return times["three poles"], measured, noise_sigma, {"poles": poles, "held_zero_poles": held,
                                                         "circuit_zero": zero, "input_pole": input_pole,
                                                         "slew_rate": rate}


def sample_dies(runner, log):
    """Per input level: the fitted spreads and the supply currents."""
    seeds = mismatch_seeds(runner.root)
    if len(seeds) < SAMPLED_DIES:
        raise MeasureError(f"the mismatch rows hold {len(seeds)} samples, fewer than the {SAMPLED_DIES} dies")
    count = SAMPLED_DIES
    latches = "\n".join(f"rp{k} inp_src inp{k} 10k\nrn{k} inn_src inn{k} 10k\n"
                        f"xc{k} inp{k} 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14\n"
                        f"xl{k} vdda 0 inp{k} inn{k} strobe cmp{k} vdda 0 refbuf_latch"
                        for k in range(count))
    vectors = " ".join(["v(strobe)", "v(inp_src)", "v(inn_src)"] + [f"v(cmp{k})" for k in range(count)])
    runner.run("latch.sp", "latch", SEED=LATCH_SEED, LATCHES=latches, VECTORS=vectors)
    latch = {LEVELS[0]: read_latches(runner.folder / "latch_low.txt", count),
             LEVELS[1]: read_latches(runner.folder / "latch_high.txt", count)}

    dies = []
    for seed in seeds[:count]:
        runner.run("die.sp", f"die_{seed}", SEED=seed)
        for name in ("dac.txt", "trial.txt"):
            os.replace(runner.folder / name, runner.folder / f"{Path(name).stem}_{seed}.txt")
        dies.append(read_die(runner.folder / f"dac_{seed}.txt", runner.folder / f"trial_{seed}.txt"))

    # The dies stand in for the first mismatch samples. One run of the
    # mismatch bench's circuit on the first seed confirms that they are the
    # same dies, which holds only while both decks draw in the same order.
    circuit = mismatch_circuit(runner.root / MISMATCH_DECK)
    known = {seed: {level: float(die[level]["dac"].mid) for level in LEVELS} for seed, die in zip(seeds, dies)}
    check = run_pretrim(runner, seeds[0], circuit, f"same_die_{seeds[0]}")
    for level in LEVELS:
        log.append(f"VIN {level} V, seed {seeds[0]}: offset at code 32 {1e3 * known[seeds[0]][level]:.4f} mV "
                   f"on the die deck, {1e3 * check[level]:.4f} mV on the mismatch bench's circuit")
    same_die(seeds[0], known[seeds[0]], check)
    pretrim = pretrim_offsets(runner, seeds, known, circuit)

    fits = {}
    for level in LEVELS:
        rows = [die[level] for die in dies]
        trips, gains = [], []
        for k, row in enumerate(rows):
            low, high, gain = model.trip_points(row["residuals"], row["swings"], row["start_high"], latch[level][k])
            trips.append((low, high))
            gains.append(gain)
        dac = model.Dac(*(np.stack(field) for field in zip(*(r["dac"] for r in rows))))
        offsets = pretrim[level]
        fit = model.fit_spreads(dac, [r["half_step"] for r in rows], trips, offsets)
        fit["supply_mean"] = float(np.mean([r["supply"] for r in rows]))
        fit["supply_sigma"] = float(np.std([r["supply"] for r in rows], ddof=1))
        fits[level] = fit
        trips = np.array(trips)
        log.append(f"VIN {level} V, {offsets.size} samples (seeds {seeds[0]} to {seeds[-1]}): pre-trim offset "
                   f"{1e3 * fit['offset_mean']:.4f} mV mean, {1e3 * fit['offset_sigma']:.4f} mV sigma "
                   f"({1e3 * np.std(dac.mid, ddof=1):.3f} mV from the {count} dies)")
        log.append(f"VIN {level} V: pre-trim offsets {', '.join(f'{1e3 * v:.4f}' for v in offsets)} mV")
        log.append(f"VIN {level} V, {count} samples: step {1e3 * fit['step_mean']:.4f} mV, "
                   f"{100 * fit['step_sigma']:.2f}% sigma; unit {100 * fit['unit_sigma']:.2f}% sigma; "
                   f"lower half {fit['lower_mean']:.4f} of the upper, {fit['lower_sigma']:.4f} sigma; "
                   f"curvature {fit['bow_mean']:.3g} per step, {fit['bow_sigma']:.2g} sigma; "
                   f"half step {fit['half_mean']:.3f} steps")
        log.append(f"VIN {level} V: latch offsets {', '.join(f'{1e3 * v:.1f}' for v in latch[level])} mV; "
                   f"trial gains {', '.join(f'{g:.0f}' for g in gains)}")
        log.append(f"VIN {level} V: trip points from the low rail "
                   f"{', '.join(f'{1e3 * v:.4f}' for v in trips[:, 0])} mV, from the high rail "
                   f"{', '.join(f'{1e3 * v:.4f}' for v in trips[:, 1])} mV")
    return fits


def offsets(fits, noise_sigma, folder, log):
    """Worse 99.7% offset figure of the two input levels; writes dies.csv."""
    rng = np.random.default_rng(DIE_SEED)
    figures, lines = [], ["vin_v,offset_mv,code"]
    for level in LEVELS:
        code, offset = model.calibrate(fits[level], noise_sigma, DIES, rng)
        figures.append(model.p997(offset))
        lines += [f"{level},{1e3 * v:.6f},{c}" for v, c in zip(offset, code)]
        log.append(f"VIN {level} V, {DIES} model dies: 99.7% offset {1e3 * figures[-1]:.4f} mV, "
                   f"codes {code.min()} to {code.max()}")
    (folder / "dies.csv").write_text("\n".join(lines) + "\n")
    return max(figures)


def main(argv):
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        load_range, cload = load_setting(os.environ)
        runner = Runner(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        load_range, cload)
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"error: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    log = [f"corner {corner}, range {load_range}, load {1e12 * cload:.3g} pF"]
    try:
        if argv == ["superposition"]:
            figures = {"superposition_err_mv": superposition(runner, log)}
        elif not argv and load_range == 1:
            # The offset figure is a range-0 row; range 1 runs the settling part.
            log.append("range 1: settling only, no offset dies")
            t_model, t_transistors, noise_sigma, loop = settling(runner, corner, log)
            figures = {"settle_err_pct": 100 * abs(t_model - t_transistors) / t_transistors}
            parameters = {"corner": corner, "range": 1, "cload": cload, "noise_sigma": noise_sigma, "loop": loop}
            (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
        elif not argv:
            t_model, t_transistors, noise_sigma, loop = settling(runner, corner, log)
            fits = sample_dies(runner, log)
            figures = {"offset_p997_mv": 1e3 * offsets(fits, noise_sigma, folder, log),
                       "settle_err_pct": 100 * abs(t_model - t_transistors) / t_transistors}
            parameters = {"corner": corner, "noise_sigma": noise_sigma, "loop": loop,
                          "fits": {str(level): fit for level, fit in fits.items()}}
            (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
        else:
            print("usage: python3 -m refbuf.model_bench [superposition]", file=sys.stderr)
            return 2
    except (BenchError, MeasureError, OSError, ValueError, np.linalg.LinAlgError) as error:
        (folder / "model.log").write_text("\n".join(log + [f"error: {error}"]) + "\n")
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: model: {name} is not finite", file=sys.stderr)
            return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    log.append(f"CPU time {cpu:.1f} s")
    (folder / "model.log").write_text("\n".join(log) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# ---------------------------------------------------------------------------
# Superposition check
# ---------------------------------------------------------------------------
SUPERPOSITION_SEEDS = (1, 2, 3)


def superposition(runner, log):
    """Largest difference in V between the DAC model, from its own sweep, and
    an operating point at every code, over three samples and both input levels."""
    worst = 0.0
    codes = np.arange(2 ** model.BITS)
    for seed in SUPERPOSITION_SEEDS:
        runner.run("sweep.sp", f"sweep_{seed}", SEED=seed)
        dacs = read_dac(runner.folder / "dac.txt")
        sweep = read_columns(runner.folder / "sweep.txt", 3, rows=128)
        for level in LEVELS:
            mine = sweep[np.isclose(sweep[:, 0], level)]
            if sorted(mine[:, 1].astype(int).tolist()) != codes.tolist():
                raise MeasureError(f"sweep.txt lacks a code at VIN {level} V")
            order = np.argsort(mine[:, 1])
            error = np.abs(model.offset_at(codes, dacs[level][0]) - mine[order, 2])
            worst = max(worst, float(np.max(error)))
            log.append(f"seed {seed}, VIN {level} V: largest superposition error {1e3 * np.max(error):.4f} mV "
                       f"at code {codes[np.argmax(error)]}")
    return 1e3 * worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
