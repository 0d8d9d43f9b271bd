"""Surrogate sizing search of the VCO core and the charge pump (python3 -m meteor.search).

The method follows "Fast-Accurate Non-Polynomial Metamodeling for nano-CMOS PLL Design Optimization"
(VLSI Design 2012, sections IV.B to IV.E) and "Bee Colony Inspired Metamodeling Based Fast Optimization
of a Nano-CMOS PLL" (ISED 2011, section III and Algorithm 1, section IV).
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from . import MeteorError
from . import colony, surrogate

ROOT = Path(__file__).resolve().parents[1]
FAILED_SHARE = 0.10
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|cannot open", re.I | re.M)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\s\"']+)\2(.*)$", re.I)


# Configuration

@dataclass
class Variable:
    name: str
    bench: str
    cells: tuple
    low: float
    high: float
    unit: str
    step: float
    param: str

    def spice(self, value):
        return f"{value:.9g}{self.unit}"


@dataclass
class Bench:
    name: str
    deck: Path
    figures: list
    params: dict
    corners: list
    group: str


@dataclass
class Config:
    path: Path
    corners: dict
    options: str
    variables: list
    benches: list
    samples: dict
    network: dict
    colony: dict
    objective: dict
    constraints: list

    @property
    def lower(self):
        return np.array([variable.low for variable in self.variables])

    @property
    def upper(self):
        return np.array([variable.high for variable in self.variables])

    def bench_of(self, figure):
        for bench in self.benches:
            if figure in bench.figures:
                return bench
        raise MeteorError(f"{self.path}: no bench prints {figure!r}")

    def runs(self):
        """(bench, corner) of every simulation that one sample takes."""
        return [(bench, corner) for bench in self.benches for corner in self.corners if corner in bench.corners]

    def columns(self):
        """Figure columns of the sample file, as figure@corner."""
        return [f"{figure}@{corner}" for bench, corner in self.runs() for figure in bench.figures]

    def modelled(self):
        """(figure, corner) pairs that the objective and the constraints use, in a fixed order."""
        pairs = [(self.objective[key], self.objective["corner"]) for key in ("phase_noise", "frequency_mhz", "power_mw")]
        pairs += [(rule["figure"], corner) for rule in self.constraints for corner in rule["corners"]]
        return list(dict.fromkeys(pairs))


def _resolve(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def _cells(item):
    """The cells whose .subckt line takes a variable, from its cells list or its single cell."""
    cells = item["cells"] if "cells" in item else [item["cell"]]
    if isinstance(cells, str) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise TypeError(f"variable {item.get('name')!r} needs cell = NAME or cells = [NAME, ...]")
    return tuple(cells)


def load_config(path, corners=None):
    path = _resolve(path)
    try:
        table = tomllib.loads(path.read_text())
        limits = tomllib.loads(_resolve(table["limits"]).read_text())
        known = {corner["name"]: corner for corner in limits["corner"]}
        chosen = corners or table["corners"]
        missing = [name for name in chosen if name not in known]
        if missing:
            raise MeteorError(f"{path}: corners {missing} are not in {table['limits']}")
        variables = [Variable(item["name"], item["bench"], _cells(item), float(item["min"]), float(item["max"]),
                              item.get("unit", ""), float(item.get("step", 0)), item.get("param", item["name"]))
                     for item in table["variable"]]
        benches = [Bench(item["name"], _resolve(item["deck"]), list(item["figures"]), item.get("params", {}),
                         item.get("corners", list(known)), item.get("variables", item["name"]))
                   for item in table["bench"]]
        config = Config(path, {name: known[name] for name in chosen}, table.get("options", ""), variables, benches,
                        table["samples"], table.get("network", {}), table.get("colony", {}), table["objective"],
                        table.get("constraint", []))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise MeteorError(f"{path}: cannot read the search configuration ({type(error).__name__}: {error})") from None
    names = {bench.group for bench in benches}
    for variable in variables:
        if variable.bench not in names or not variable.low < variable.high:
            raise MeteorError(f"{path}: variable {variable.name} needs a known bench and min < max")
    for bench in benches:
        if not set(bench.corners) <= set(known):
            raise MeteorError(f"{path}: bench {bench.name} names corners that {table['limits']} lacks")
    figures = [figure for bench in benches for figure in bench.figures]
    if len(figures) != len(set(figures)):
        raise MeteorError(f"{path}: a figure is printed by two benches, so its columns would clash")
    for figure, corner in config.modelled():
        if corner not in config.bench_of(figure).corners:
            raise MeteorError(f"{path}: {figure} is used at corner {corner}, where its bench does not run")
    return config


# Samples

def latin_hypercube(count, lower, upper, seed):
    """count points, exactly one in each of count equal strata of every variable's range."""
    unit = qmc.LatinHypercube(d=len(lower), rng=seed).random(count)
    return qmc.scale(unit, lower, upper)


def round_to_steps(config, point):
    steps = np.array([variable.step for variable in config.variables])
    rounded = np.where(steps > 0, np.round(point / np.where(steps > 0, steps, 1)) * steps, point)
    return np.clip(rounded, config.lower, config.upper)


# Decks and runs

def corner_header(corner, options=""):
    """The kit's model sections, seed, temperature and parameters of one corner, as signoff writes them."""
    if "PDK_ROOT" not in os.environ:
        raise MeteorError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed=1 {options}".rstrip(),
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


def deck_text(config, bench, corner, point):
    """The bench deck under the corner's header, with the sample's parameters appended so that they win."""
    lines = bench.deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.end\s*$", line, re.I):
            break
        found = INCLUDE.match(line)
        if found and not Path(found[3]).is_absolute():
            line = f"{found[1]}{(bench.deck.parent / found[3]).resolve()}{found[4]}"
        body.append(line)
    params = {variable.name: variable.spice(value) for variable, value in zip(config.variables, point)
              if variable.bench == bench.group}
    params.update(bench.params.get(corner, {}))
    return "\n".join([f"* {bench.name} at {corner} for the surrogate search", *corner_header(config.corners[corner],
                      config.options), *body, *(f".param {name}={value}" for name, value in params.items()), ".end", ""])


def figures_of(text):
    return {found[1].lower(): float(found[2]) for found in map(FIGURE.match, text.splitlines()) if found}


def run_deck(folder, text, expected):
    """Run one deck with the kit's start-up file beside it. Returns (figures, failure reason or "", seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    seconds = time.perf_counter() - started
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = figures_of(done.stdout)
    errors = [found.group(0).strip() for found in ERROR.finditer(log)]
    missing = [name for name in expected if not math.isfinite(figures.get(name, math.nan))]
    if done.returncode != 0 or errors or missing:
        reason = f"exit {done.returncode}" if done.returncode else (f"error {errors[0]!r}" if errors else
                                                                    f"no figure {', '.join(missing)}")
        return figures, f"{reason}; see {folder / 'run.log'}", seconds
    return figures, "", seconds


def simulate(config, points, label, build, workers):
    """Run every bench at every corner for each point. Returns (rows of figure@corner values or None, reasons)."""
    jobs = [(index, bench, corner) for index in range(len(points)) for bench, corner in config.runs()]
    rows = [{} for _ in points]
    reasons = [""] * len(points)
    allowed = math.floor(FAILED_SHARE * len(points))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, Path(build) / label / f"{index:03d}" / f"{bench.name}_{corner}",
                               deck_text(config, bench, corner, points[index]), bench.figures): (index, bench, corner)
                   for index, bench, corner in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            index, bench, corner = futures[future]
            figures, reason, seconds = future.result()
            print(f"{label} {index:3d} {bench.name:6s} {corner:5s} {seconds:6.1f} s  {reason or 'ok'}  "
                  f"({done}/{len(jobs)})", flush=True)
            if reason and not reasons[index]:
                reasons[index] = f"{bench.name} at {corner}: {reason}"
            rows[index].update({f"{name}@{corner}": figures.get(name, math.nan) for name in bench.figures})
            if sum(map(bool, reasons)) > allowed:
                for pending in futures:
                    pending.cancel()
                raise MeteorError(f"{label}: {sum(map(bool, reasons))} of {len(points)} samples failed, more than "
                                  f"{FAILED_SHARE:.0%}; first: {next(r for r in reasons if r)}")
    return [None if reason else row for row, reason in zip(rows, reasons)], reasons


# Sample file

def write_samples(path, config, command, sets):
    """sets: [(label, points, rows, reasons)]. Failed samples are kept with their reason and no figures."""
    names = [variable.name for variable in config.variables]
    columns = config.columns()
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by: {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["set", "index", "status", *names, *columns, "reason"])
        for label, points, rows, reasons in sets:
            for index, (point, row, reason) in enumerate(zip(points, rows, reasons)):
                values = ["" if row is None else f"{row[column]:.9g}" for column in columns]
                writer.writerow([label, index, "failed" if row is None else "ok", *(f"{v:.9g}" for v in point),
                                 *values, reason])


def load_samples(path, config):
    """{set: (points, {figure@corner: values})} of the samples that ran, from a sample file."""
    path = Path(path)
    if not path.is_file():
        raise MeteorError(f"{path}: sample file not found")
    names = [variable.name for variable in config.variables]
    columns = config.columns()
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    records = list(csv.reader(lines))
    if not records:
        raise MeteorError(f"{path}: no header")
    header = records[0]
    missing = [name for name in ["set", "status", *names, *columns] if name not in header]
    if missing:
        raise MeteorError(f"{path}: header lacks columns {', '.join(missing)}")
    found = {}
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(header):
            raise MeteorError(f"{path}: record {number} has {len(record)} fields where the header has {len(header)}")
        row = dict(zip(header, record))
        if row["status"] not in ("ok", "failed"):
            raise MeteorError(f"{path}: record {number} has status {row['status']!r}")
        if row["status"] == "failed":
            continue
        try:
            point = [float(row[name]) for name in names]
            values = {column: float(row[column]) for column in columns}
        except ValueError:
            bad = next(name for name in [*names, *columns] if not _is_number(row[name]))
            raise MeteorError(f"{path}: record {number}, column {bad}: {row[bad]!r} is not a number") from None
        points, figures = found.setdefault(row["set"], ([], {column: [] for column in columns}))
        points.append(point)
        for column, value in values.items():
            figures[column].append(value)
    return {label: (np.array(points), {column: np.array(v) for column, v in figures.items()})
            for label, (points, figures) in found.items()}


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# Networks and the choice

def fit_networks(config, samples):
    """One network per modelled figure and corner, on its own bench's variables. Returns (networks, report rows)."""
    train_x, train_y = samples["train"]
    holdout_x, holdout_y = samples.get("holdout", (np.empty((0, len(config.variables))), {}))
    settings = {key: config.network[key] for key in ("hidden", "decay", "restarts", "seed") if key in config.network}
    networks, report = {}, []
    for figure, corner in config.modelled():
        group = config.bench_of(figure).group
        inputs = [k for k, variable in enumerate(config.variables) if variable.bench == group]
        column = f"{figure}@{corner}"
        network = surrogate.fit(train_x[:, inputs], train_y[column], **settings)
        networks[figure, corner] = (network, inputs)
        row = {"figure": figure, "corner": corner, "inputs": len(inputs)}
        fits = {"train": (train_x, train_y)}
        if len(holdout_x):
            fits["holdout"] = (holdout_x, holdout_y)
        for label, (x, y) in fits.items():
            row[label] = len(x)
            found = surrogate.score(network, x[:, inputs], y[column], config.network.get("min_r2", 0.9))
            row.update({f"{label}_{key}": value for key, value in found.items()})
        report.append(row)
    return networks, report


def figure_of_merit(config, values):
    """FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW), from {(figure, corner): value}."""
    corner = config.objective["corner"]
    noise = values[config.objective["phase_noise"], corner]
    frequency = values[config.objective["frequency_mhz"], corner]
    power = np.maximum(values[config.objective["power_mw"], corner], 1e-6)
    return -noise + 20 * np.log10(np.maximum(frequency, 1e-6)) - 10 * np.log10(power)


def violation(config, values):
    """Sum of every constraint's shortfall, each relative to its limit, so that 0 is feasible."""
    total = 0.0
    for rule in config.constraints:
        for corner in rule["corners"]:
            value = values[rule["figure"], corner]
            if "max" in rule:
                total = total + np.maximum(0.0, (value - rule["max"]) / abs(rule["max"]))
            if "min" in rule:
                total = total + np.maximum(0.0, (rule["min"] - value) / abs(rule["min"]))
    return total


def missed_constraints(config, simulated):
    """Names of the constraints that a simulated point misses, as FIGURE@CORNER."""
    missed = []
    for rule in config.constraints:
        for corner in rule["corners"]:
            value = simulated[rule["figure"], corner]
            if ("max" in rule and value > rule["max"]) or ("min" in rule and value < rule["min"]):
                missed.append(f"{rule['figure']}@{corner}")
    return missed


def predict(networks, points):
    points = np.atleast_2d(points)
    return {key: network.predict(points[:, inputs]) for key, (network, inputs) in networks.items()}


def choose(config, networks):
    settings = {key: config.colony[key] for key in ("sources", "cycles", "limit", "seed") if key in config.colony}

    def objective(points):
        values = predict(networks, points)
        return figure_of_merit(config, values), violation(config, values)

    return colony.maximise(objective, config.lower, config.upper, **settings)


def write_choice(path, config, command, point, predicted, simulated):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by: {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["kind", "name", "corner", "predicted", "simulated", "limit", "met"])
        for variable, value in zip(config.variables, point):
            writer.writerow(["variable", variable.name, "", "", variable.spice(value), "", ""])
        writer.writerow(["objective", "fom", config.objective["corner"], f"{figure_of_merit(config, predicted)[0]:.6g}",
                         f"{figure_of_merit(config, simulated):.6g}", "", ""])
        for rule in config.constraints:
            for corner in rule["corners"]:
                value = simulated[rule["figure"], corner]
                limit = (f"<= {rule['max']:g}" if "max" in rule else "") + (f">= {rule['min']:g}" if "min" in rule else "")
                met = ("max" not in rule or value <= rule["max"]) and ("min" not in rule or value >= rule["min"])
                writer.writerow(["constraint", rule["figure"], corner, f"{predicted[rule['figure'], corner][0]:.6g}",
                                 f"{value:.6g}", limit, int(met)])
        for bench, corner in config.runs():
            for figure in bench.figures:
                guess = predicted.get((figure, corner))
                writer.writerow(["figure", figure, corner, "" if guess is None else f"{guess[0]:.6g}",
                                 f"{simulated[figure, corner]:.6g}", "", ""])


def write_sizes(config, point, note, folder=ROOT / "ip"):
    """Set the chosen sizes as parameter defaults on each cell's .subckt line, under a comment naming the run."""
    for cell in dict.fromkeys(cell for variable in config.variables for cell in variable.cells):
        path = Path(folder) / f"{cell}.sp"
        text = path.read_text()
        header = re.search(rf"^\.subckt\s+{cell}\b.*(?:\n\+.*)*", text, re.M | re.I)
        if not header:
            raise MeteorError(f"{path}: no .subckt {cell} line")
        line = header[0]
        for variable, value in zip(config.variables, point):
            if cell not in variable.cells:
                continue
            line, count = re.subn(rf"(?<![\w.]){variable.param}\s*=\s*\S+", f"{variable.param}={variable.spice(value)}",
                                  line)
            if count != 1:
                raise MeteorError(f"{path}: parameter {variable.param} is not on the .subckt line exactly once")
        before = text[:header.start()]
        before = re.sub(r"\* sizes from the surrogate search.*\n$", "", before)
        path.write_text(f"{before}* sizes from the surrogate search, {note}\n{line}{text[header.end():]}")


# Driver

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m meteor.search")
    parser.add_argument("--config", default="search/variables.toml")
    parser.add_argument("--out", default="search", help="folder of the generated record")
    parser.add_argument("--build", default="build/search", help="folder of the run folders")
    parser.add_argument("--workers", type=int, default=4, help="ngspice processes at once, one thread each")
    parser.add_argument("--corners", nargs="+", help="run only these corners (a plumbing trial)")
    parser.add_argument("--train", type=int, help="training samples, in place of the configuration's")
    parser.add_argument("--holdout", type=int, help="held-out samples, in place of the configuration's")
    parser.add_argument("--from-samples", action="store_true", help="reuse OUT/samples.csv instead of simulating")
    parser.add_argument("--stop-after", choices=["samples", "networks"], help="end after this stage")
    parser.add_argument("--write", action="store_true", help="write the chosen sizes into the cells when every "
                                                              "constraint is met in simulation")
    parser.add_argument("--accept-misses", action="store_true", help="with --write, write the sizes even when a "
                        "constraint is missed, and name the misses beside them")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m meteor.search", *argv])
    try:
        return run(args, command)
    except MeteorError as error:
        print(f"meteor.search: error: {error}", file=sys.stderr)
        return 1


def run(args, command):
    config = load_config(args.config, args.corners)
    out, build = _resolve(args.out), _resolve(args.build)
    out.mkdir(parents=True, exist_ok=True)
    samples_path = out / "samples.csv"

    if not args.from_samples:
        counts = {"train": args.train if args.train is not None else config.samples["train"],
                  "holdout": args.holdout if args.holdout is not None else config.samples["holdout"]}
        sets = []
        for label in ("train", "holdout"):
            if counts[label] == 0:
                continue
            points = latin_hypercube(counts[label], config.lower, config.upper, config.samples[f"{label}_seed"])
            rows, reasons = simulate(config, points, label, build, args.workers)
            sets.append((label, points, rows, reasons))
            print(f"{label}: {sum(map(bool, reasons))} of {len(points)} samples failed")
        write_samples(samples_path, config, command, sets)
    if args.stop_after == "samples":
        return 0

    absent = sorted({corner for _, corner in config.modelled() if corner not in config.corners})
    if absent:
        raise MeteorError(f"the networks need corners {', '.join(absent)}, which this run left out")
    samples = load_samples(samples_path, config)
    if "train" not in samples:
        raise MeteorError(f"{samples_path}: no training samples ran")
    networks, report = fit_networks(config, samples)
    with open(out / "networks.csv", "w", newline="") as handle:
        handle.write(f"# generated by: {command}\n")
        fields = list(dict.fromkeys(key for row in report for key in row))
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows({key: f"{value:.6g}" if isinstance(value, float) else int(value) if isinstance(value, bool)
                          else value for key, value in row.items()} for row in report)
    for row in report:
        print(f"network {row['figure']}@{row['corner']}: held-out RMSE {row.get('holdout_rmse', math.nan):.4g}, "
              f"R2 {row.get('holdout_r2', math.nan):.4f}{'' if row.get('holdout_ok', True) else ', POOR FIT'}")
    if args.stop_after == "networks":
        return 0

    found = choose(config, networks)
    point = round_to_steps(config, found.point)
    predicted = predict(networks, point)
    print(f"colony: predicted FoM {figure_of_merit(config, predicted)[0]:.2f}, violation {violation(config, predicted)[0]:.3g}"
          f", {found.evaluations} evaluations")
    rows, reasons = simulate(config, point[None, :], "choice", build, 1)
    if rows[0] is None:
        raise MeteorError(f"the chosen point failed to simulate: {reasons[0]}")
    simulated = {(figure, corner): rows[0][f"{figure}@{corner}"] for bench, corner in config.runs()
                 for figure in bench.figures}
    write_choice(out / "choice.csv", config, command, point, predicted, simulated)
    shortfall = violation(config, simulated)
    print(f"chosen point simulated: FoM {figure_of_merit(config, simulated):.2f}, "
          f"{'every constraint met' if shortfall == 0 else f'constraints missed (violation {shortfall:.3g})'}")
    if args.write:
        missed = missed_constraints(config, simulated)
        if missed and not args.accept_misses:
            raise MeteorError("the chosen point misses a constraint in simulation, so no size was written")
        note = f"{command} ({out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}/choice.csv)"
        if missed:
            note += f"; missed in simulation: {', '.join(missed)}"
        write_sizes(config, point, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
