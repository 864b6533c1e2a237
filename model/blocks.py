import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
DECKS = ROOT / "model" / "decks"
BLOCK_BENCHES = ROOT / "benches" / "blocks"
COLUMN = ROOT / "cells" / "solcim_column.spice"

# Common modes of the comparator runs, from the lowest count to the highest DAC trial
THRESHOLD_CMS = (0.02, 0.1, 0.2, 0.35, 0.5, 0.75)
SPREAD_CMS = (0.02, 0.1, 0.35, 0.75)
STAIRCASE = 41
PERIOD = 100e-9
# Each pass spans 40 steps about the last pass's turn, which it must hold within half its span
THRESHOLD_STEPS = (10e-3, 0.5e-3)
# The spread staircase has the 2 mV steps of the comparator offset bench, and reaches 16 mV
# either side of the nominal threshold.
SPREAD_STEP = 2e-3
SPREAD_STAIRCASE = 17
SPREAD_SAMPLES = 30       # as many as the column's mismatch run
# Five samples share a run, and each run draws from a seed of its own. ngspice's setup and load
# time for a sample grows with the samples in a run, so thirty in one run cost twice as much.
SPREAD_RUN_SAMPLES = 5
SIDE_BY_SIDE = 4          # ngspice runs at once, one thread each
UNIT_SPREAD_SAMPLES = 24
RUN_MINUTES = 10

class BlockRunError(Exception):
    pass


@dataclass
class Blocks:
    """Every figure that the model takes from a block run, at one corner."""

    unit_farads: dict            # (w, l) -> farads
    unit_sigma: float            # relative, one 2.1 um unit
    load_volts: np.ndarray       # plate voltage
    load_charge: np.ndarray      # (2, n) charge drawn by the column and DAC plate loads
    threshold_cms: np.ndarray
    thresholds: np.ndarray       # volts, column plate above DAC plate where the decision turns
    spread_cms: np.ndarray
    spreads: np.ndarray          # volts, sigma of the threshold over the mismatch samples
    noise_v: float               # input-referred rms, an estimate from .noise
    residue_v: float
    leak_a: float


# RUNNING A DECK

def figures(text, names):
    """Values printed as name = number; a missing, repeated or unreadable one fails."""
    try:
        found = {name.lower(): value for name, value in measure.parse_figures(text).items()}
    except measure.MeasurementError as error:
        raise BlockRunError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def compose(deck, header, netlist, parameters=None, extra=()):
    """The deck's title, the corner's header and cells, its body, then the parameters it runs at."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *extra, *body]
    text += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(text + [".end", ""])


def run(name, text, folder):
    """Run one composed deck in its own file of folder; ngspice errors and a silent run fail."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockRunError(f"{name}: ngspice did not finish: {error}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise BlockRunError(f"{name}: {errors[0].strip()}, see {log}")
    return output


def read_columns(path, columns):
    """Time and the columns of an ngspice wrdata file."""
    try:
        return measure.read_wrdata(path, columns)
    except measure.MeasurementError as error:
        raise BlockRunError(str(error)) from None


# STAIRCASES

def turning_point(time, difference, centre, step, steps=STAIRCASE):
    """The plate difference where the decisions of a staircase turn from low to high.

    The first decision follows the latch's power-up state, so it is left out. Near the turn a
    decision can differ from its neighbours, so the turn is placed by the number of low decisions,
    and only the ends of the staircase must be low and high.
    """
    times = np.arange(steps) * PERIOD + PERIOD - 1e-9
    if times[-1] > time[-1]:
        raise BlockRunError("the staircase run ends before its last decision")
    high = np.interp(times, time, difference)[1:] > 0
    if high[0] or not high[-1]:
        raise BlockRunError(f"the decisions do not turn inside the staircase about {centre * 1e3:.2f} mV")
    lows = int(np.sum(~high))
    return centre + step * (1 + lows - (steps - 1) / 2 - 0.5)


# BLOCK RUNS

def unit_capacitance(header, netlist, folder):
    output = run("unit_capacitor", compose(DECKS / "unit_capacitor.sp", header, netlist), folder)
    values = figures(output, ["capacitance_210_ff", "capacitance_144_ff"])
    units = {(2.1, 2.1): values["capacitance_210_ff"] * 1e-15, (1.44, 1.44): values["capacitance_144_ff"] * 1e-15}
    if not all(0 < farads < 1e-12 for farads in units.values()):
        raise BlockRunError(f"unit capacitances out of range: {units}")
    return units


def unit_spread_deck(samples):
    """A regular deck of one source a unit, typed out here."""
    lines = ["cap_mim_m3_1 mismatch of units of the array's size", "",
             "* The kit draws a mismatch for every unit from the fixed seed of the run.", ".param mc_mm_switch=1", ""]
    for index in range(1, samples + 1):
        lines += [f"xunit{index} node{index} 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1", f"vunit{index} node{index} 0 dc 0 ac 1"]
    lines += ["", ".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(1, samples + 1):
        lines += [f"let capacitance_{index} = abs(imag(i(vunit{index}))) / (2*pi*1e6) * 1e15",
                  f'echo "capacitance_{index}_ff = $&capacitance_{index}"']
    return "\n".join(lines + [".endc", "", ".end", ""])


def unit_spread(header, netlist, folder):
    deck = Path(folder) / "unit_spread_source.sp"
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck.write_text(unit_spread_deck(UNIT_SPREAD_SAMPLES))
    output = run("unit_spread", compose(deck, header, netlist), folder)
    names = [f"capacitance_{index}_ff" for index in range(1, UNIT_SPREAD_SAMPLES + 1)]
    values = np.array(list(figures(output, names).values()))
    if np.ptp(values) == 0:
        raise BlockRunError("the unit spread run drew no mismatch")
    return float(np.std(values, ddof=1) / np.mean(values))


def route_estimate():
    """The wire estimate that the column puts on each plate, as its netlist gives it."""
    text = COLUMN.read_text()
    found = {plate: re.findall(rf"(?im)^cw_{plate}\s+{plate}\s+vss\s+(\S+)\s*$", text) for plate in ("col", "dac")}
    if any(len(values) != 1 for values in found.values()) or found["col"] != found["dac"]:
        raise BlockRunError(f"{COLUMN.name} does not put one equal wire estimate on each plate")
    lines = [line.split() for line in text.split(".ends")[0].lower().splitlines()[1:]]
    names = sorted({words[0] for words in lines if words and words[0][0] != "*" and {"col", "dac"} & set(words[1:])})
    if names != ["cw_col", "cw_dac", "xarray", "xcomparator", "xreset_col", "xreset_dac"]:
        raise BlockRunError(f"the plates carry loads that the plate load run does not hold: {names}")
    return found["col"][0]


def plate_load(header, netlist, folder):
    run("plate_load", compose(DECKS / "plate_load.sp", header, netlist, {"route": route_estimate()}), folder)
    time, columns = read_columns(folder / "plate_load.txt", 3)
    volts = columns[:, 0]
    # the sources deliver the load's charge, and ngspice counts a source's current from + to -
    current = -columns[:, 1:]
    charge = np.concatenate([np.zeros((1, 2)), np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time)[:, None], axis=0)])
    grid = np.linspace(-0.1, 0.9, 101)
    if volts[0] > grid[0] + 1e-6 or volts[-1] < grid[-1] - 1e-6 or np.any(np.diff(volts) < 0):
        raise BlockRunError("the plate load ramp does not rise from -0.1 to 0.9 V")
    # charge counted from a plate at ground, as the reset leaves it
    table = np.array([np.interp(grid, volts, charge[:, plate]) - np.interp(0.0, volts, charge[:, plate]) for plate in range(2)])
    slope = np.diff(table, axis=1) / np.diff(grid)
    if np.any(slope <= 0) or np.any(slope > 1e-12):
        raise BlockRunError("a plate load is not a positive capacitance below 1 pF")
    return grid, table


def thresholds(header, netlist, folder):
    """Nominal threshold at each common mode: a coarse staircase, then finer ones about each turn."""
    found = []
    for cm in THRESHOLD_CMS:
        centre = 0.0
        for index, step in enumerate(THRESHOLD_STEPS):
            tag = f"threshold_{cm:g}_{index}".replace(".", "p")
            run(tag, compose(DECKS / "comparator_threshold.sp", header, netlist,
                             {"cm": cm, "centre": centre, "step": step}), folder / tag)
            time, difference = read_columns(folder / tag / "comparator_threshold.txt", 1)
            centre = turning_point(time, difference[:, 0], centre, step)
        found.append(centre)
    return np.array(THRESHOLD_CMS), np.array(found)


def spread_samples(samples, steps):
    """The comparator samples of a spread run, and the control block that writes each one's decisions."""
    outputs = [f"v(xs{index}.outp)-v(xs{index}.outn)" for index in range(1, samples + 1)]
    nodes = [f"v(xs{index}.outp) v(xs{index}.outn)" for index in range(1, samples + 1)]
    lines = ["* SAMPLES", *[f"xs{index} srcp srcn clksrc vdd sample" for index in range(1, samples + 1)], ""]
    lines += [".save " + " ".join(nodes[:4]), *["+ " + " ".join(nodes[start:start + 4]) for start in range(4, samples, 4)]]
    lines += ["", ".control", "set num_threads=1", f"tran 1n {steps * 100}n",
              "wrdata comparator_spread.txt " + " ".join(outputs[:4]),
              *["+ " + " ".join(outputs[start:start + 4]) for start in range(4, samples, 4)], ".endc", ""]
    return lines


def seeded_header(header, offset, folder):
    """A copy of the corner's header whose seed is the corner's own plus offset."""
    text = Path(header).read_text()
    pattern = r"(?im)^(\.options?\b[^\n]*?\bseed\s*=\s*)(\d+)"
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise BlockRunError(f"{header} does not set one seed")
    seed = int(found[0][1]) + offset
    path = Path(folder) / f"header_seed_{seed}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(re.sub(pattern, lambda match: f"{match.group(1)}{seed}", text))
    return path


def spreads(header, netlist, folder, cms, centres):
    """Threshold sigma at each common mode over the same samples, a staircase about the nominal threshold."""
    runs = -(-SPREAD_SAMPLES // SPREAD_RUN_SAMPLES)
    headers = [seeded_header(header, run_index, folder / "spread_headers") for run_index in range(runs)]
    sizes = [min(SPREAD_RUN_SAMPLES, SPREAD_SAMPLES - SPREAD_RUN_SAMPLES * run_index) for run_index in range(runs)]
    jobs = []
    for cm in SPREAD_CMS:
        centre = float(np.interp(cm, cms, centres))
        parameters = {"cm": cm, "centre": centre, "step": SPREAD_STEP, "half": (SPREAD_STAIRCASE - 1) // 2}
        for run_index, (seeded, size) in enumerate(zip(headers, sizes)):
            tag = f"spread_{cm:g}_{run_index}".replace(".", "p")
            text = compose(DECKS / "comparator_spread.sp", seeded, netlist, parameters, spread_samples(size, SPREAD_STAIRCASE))
            jobs.append((cm, centre, size, tag, text))

    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        futures = [pool.submit(run, tag, text, folder / tag) for _, _, _, tag, text in jobs]
        for future in futures:
            future.result()

    points = {cm: [] for cm in SPREAD_CMS}
    for cm, centre, size, tag, _ in jobs:
        time, differences = read_columns(folder / tag / "comparator_spread.txt", size)
        points[cm] += [turning_point(time, differences[:, sample], centre, SPREAD_STEP, SPREAD_STAIRCASE)
                       for sample in range(size)]
    return np.array(SPREAD_CMS), np.array([float(np.std(points[cm], ddof=1)) for cm in SPREAD_CMS])


def noise(header, netlist, folder):
    output = run("comparator_noise", compose(BLOCK_BENCHES / "comparator_noise.sp", header, netlist), folder)
    return figures(output, ["noise_uv_rms"])["noise_uv_rms"] * 1e-6


def reset(header, netlist, folder):
    output = run("reset_settling", compose(BLOCK_BENCHES / "reset_settling.sp", header, netlist), folder)
    values = figures(output, ["residue_mv", "leak_pa"])
    return values["residue_mv"] * 1e-3, values["leak_pa"] * 1e-12


def run_blocks(header, netlist, folder, statistics=True):
    """Every block run at the header's corner. Without statistics the mismatch and noise runs are left out."""
    folder = Path(folder)
    units = unit_capacitance(header, netlist, folder)
    volts, charge = plate_load(header, netlist, folder)
    cms, centres = thresholds(header, netlist, folder)
    residue, leak = reset(header, netlist, folder)
    if statistics:
        unit_sigma = unit_spread(header, netlist, folder)
        spread_cms, spread = spreads(header, netlist, folder, cms, centres)
        noise_v = noise(header, netlist, folder)
    else:
        unit_sigma, spread_cms, spread, noise_v = 0.0, np.array(SPREAD_CMS), np.zeros(len(SPREAD_CMS)), 0.0
    return Blocks(units, unit_sigma, volts, charge, cms, centres, spread_cms, spread, noise_v, residue, leak)
