"""Crossing runs: each block's shortest bench where process, supply, temperature and passives cross.

Runs every bench of benches/crossings.toml at every crossing through `signoff sim`, each run
on one thread and --jobs runs at once, and writes the table doc/crossings.md. A run that prints no figure, or fails, is
entered as failed and makes the command exit non-zero. The band bench runs on every band code at
each crossing, and its table gives the margin of each code and the code that serves the crossing.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meteor import search

CONFIG = "benches/crossings.toml"
CROSSINGS = {
    "slow_cold": "ss, 1.08 V, -40 C, typical passives, code 00",
    "fast_hot_low": "ff, 1.08 V, 105 C, best-case passives, code 10",
    "fast_wcs": "ff, 1.32 V, 105 C, worst-case passives, code 10",
    "slow_bcs": "ss, 1.08 V, -40 C, best-case passives, code 00",
}

# figures shown for each bench, with the row or budget they are read against
FIGURES = {
    "bias_start": (["start_ns"], "start-up row 20 ns, budget 15 ns"),
    "vco_start": (["start_ns", "quiet_start_ns", "f_mhz"], "start-up row 30 ns; at vctrl 0 under 2548 MHz"),
    "div_start": (["start_ns"], "start-up row, 20 ns"),
    "cp_stability": (["pm_deg"], "stability row, 45 deg"),
    "amp_det": (["release_amp_mv", "quiet_alive"], "about 200 mV, 0 on a common-mode step"),
    "path_delay": (["path_skew_ps", "fb_periods"], "under 3 ps, 2 periods"),
    "pfd_block": (["reset_ps", "skew_ps"], "re-arm 150 ps, skew 2 ps"),
}

CODES = [(0, 0), (0, 1), (1, 0), (1, 1)]
BAND_FIGURES = ["f_lo_mhz", "f_hi_mhz", "margin_pct"]
# least margin of a serving code, as the band_covers row asks at the corners
BAND_MARGIN = 2.0


def figures_of(folder):
    """Every 'name = number' line of the run's ngspice log, then of its post log, which wins."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            found.update(search.figures_of(path.read_text(errors="replace")))
    return found


def run(bench, crossing, out_root):
    out = out_root / f"{bench}-{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    folder = out / "spec" / bench / crossing
    figures = figures_of(folder) if folder.exists() else {}
    failed = result.returncode != 0 or "error" in result.stdout.lower() or not figures
    return figures, failed, result.stdout.strip().splitlines()[:1]


def code_folder(out_root, crossing, code):
    band1, band0 = code
    return out_root / f"vco_band-{crossing}" / "spec" / "vco_band" / f"{crossing}_band0_{band0:.1f}_band1_{band1:.1f}"


def run_band(crossing, out_root):
    """vco_band on every code at one crossing, as {code: (figures, failed)}."""
    out = out_root / f"vco_band-{crossing}"
    command = ["signoff", "sim", CONFIG, "vco_band", "--corner", crossing, "-j", "4", "--at", "band1=0,1", "--at", "band0=0,1",
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    return band_results(crossing, out_root, result.returncode != 0)


def band_results(crossing, out_root, failed=False):
    results = {}
    for code in CODES:
        folder = code_folder(out_root, crossing, code)
        figures = figures_of(folder) if folder.exists() else {}
        results[code] = (figures, failed or any(name not in figures for name in BAND_FIGURES))
    return results


def band_table(bands, crossings):
    lines = ["", "## Band codes", "",
             f"vco_band on every code (band1 band0) at each crossing. A code serves where both ends of the lock",
             f"window reach at least {BAND_MARGIN:g}% past 2.6 GHz, as the band_covers row asks at the corners.", "",
             "| Crossing | Code | f_lo_mhz | f_hi_mhz | margin_pct |", "|---|---|---|---|---|"]
    for crossing in crossings:
        for code in CODES:
            figures, failed = bands[crossing][code]
            cells = [f"{figures[name]:.5g}" if name in figures else "failed" for name in BAND_FIGURES]
            lines.append(f"| {crossing} | {code[0]}{code[1]} | " + " | ".join(cells) + " |")
    lines += ["", "| Crossing | Corner's code | Serving code | Its margin, % |", "|---|---|---|---|"]
    for crossing in crossings:
        figures = {code: found for code, (found, failed) in bands[crossing].items() if not failed}
        best = max(figures, key=lambda code: figures[code]["margin_pct"], default=None)
        own = CROSSINGS[crossing].rsplit("code ", 1)[1]
        if best is None:
            lines.append(f"| {crossing} | {own} | failed | |")
        elif figures[best]["margin_pct"] < BAND_MARGIN:
            lines.append(f"| {crossing} | {own} | none (best {best[0]}{best[1]}) | {figures[best]['margin_pct']:.3g} |")
        else:
            lines.append(f"| {crossing} | {own} | {best[0]}{best[1]} | {figures[best]['margin_pct']:.3g} |")
    return "\n".join(lines) + "\n"


def table(results, benches, crossings, table_only=False):
    lines = ["# Crossing runs", "",
             "Generated by `make crossings` (`python3 -m meteor.crossings`), which runs each bench of",
             "benches/crossings.toml once at each crossing, on the schematics with the extracted VCO core.",
             "Do not edit by hand.", ""]
    if table_only:
        lines += ["This copy was written with `--table-only` from the run folders under build/crossings.", ""]
    lines += [
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {name} | {CROSSINGS[name]} |" for name in crossings]
    lines += ["", "| Bench | Read against | Figure | " + " | ".join(crossings) + " |",
              "|---|---|---|" + "---|" * len(crossings)]
    for bench in benches:
        names, against = FIGURES[bench]
        for name in names:
            cells = []
            for crossing in crossings:
                figures, failed, _ = results[bench, crossing]
                value = figures.get(name)
                text = "failed" if failed and value is None else ("missing" if value is None else f"{value:.4g}")
                if failed and value is not None:
                    text += " (run failed)"
                cells.append(text)
            lines.append(f"| {bench} | {against} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", default=",".join(list(FIGURES) + ["vco_band"]))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the run folders already under --out, running nothing")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    crossings = args.crossings.split(",")
    unknown = [name for name in benches if name not in FIGURES and name != "vco_band"]
    unknown += [name for name in crossings if name not in CROSSINGS]
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")

    band = "vco_band" in benches
    benches = [name for name in benches if name != "vco_band"]
    runs = [(bench, crossing) for bench in benches for crossing in crossings]
    def earlier(bench, crossing):
        folder = Path(args.out) / f"{bench}-{crossing}" / "spec" / bench / crossing
        figures = figures_of(folder) if folder.exists() else {}
        return figures, not figures, []

    out_root = Path(args.out)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        if band:
            # the four codes of a crossing run at once, so the crossings are swept one after another
            bands = {crossing: band_results(crossing, out_root) if args.table_only else run_band(crossing, out_root)
                     for crossing in crossings}
            for crossing in crossings:
                print(f"vco_band {crossing}: " + ", ".join(
                    f"{code[0]}{code[1]} {'FAILED' if failed else 'ran'}" for code, (_, failed) in bands[crossing].items()))
        outcomes = pool.map(lambda pair: earlier(*pair) if args.table_only else run(*pair, out_root), runs)
        results = {}
        for pair, outcome in zip(runs, outcomes):
            results[pair] = outcome
            figures, failed, first = outcome
            print(f"{pair[0]} {pair[1]}: {'FAILED' if failed else 'ran'} {' '.join(first)}", flush=True)

    text = table(results, benches, crossings, args.table_only)
    if band:
        text += band_table(bands, crossings)
    Path(args.table).write_text(text)
    failed = any(failed for _, failed, _ in results.values())
    if band:
        failed |= any(failed for codes in bands.values() for _, failed in codes.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
