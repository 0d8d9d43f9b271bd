"""Post scripts of the benches, reading the raw files that the decks wrote into $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeteorError
from . import measure, raw

TARGET = 2.6e9
REFERENCE_PERIOD = 1 / 1.3e9
LOCK_WINDOW = 8 * REFERENCE_PERIOD
LOCK_TOLERANCE = 1e-3
TAIL = 40e-9
SETTLED_TOLERANCE = 1e-4
START_TAIL = 5e-9

# Tank noise is under a millivolt, so 10 mV keeps it from adding cycles at any swing the loop uses.
TANK_HYSTERESIS = 0.01


def _print(name, value):
    print(f"{name} = {value:.9g}")


def _plot(args, name):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeteorError("SIGNOFF_DIR is not set and no --dir was given")
    return raw.read(Path(folder) / (args.raw or f"{name}.raw"))


def _tank(plot):
    t = plot["time"]
    crossings = measure.rising_crossings(t, plot["out_p"] - plot["out_n"], 0.0, TANK_HYSTERESIS)
    if crossings.size < 2:
        raise MeteorError("out_p - out_n never oscillates")
    return t, crossings


def loop(args):
    plot = _plot(args, "loop")
    t, crossings = _tank(plot)
    vctrl, vtest = plot[args.vctrl], plot["vctrl_test"]
    vdd, supply = plot["vdd"], plot["i(vdd_ip)"]
    enable = measure.rising_edge(t, plot["en"])
    end = t[-1]
    start = end - TAIL

    found = measure.lock(crossings, enable, end, TARGET, LOCK_TOLERANCE, LOCK_WINDOW)
    frequency = measure.average_frequency(crossings, crossings[-1] - TAIL, crossings[-1])
    power = measure.average_power(t, vdd, supply, start, end)
    if power <= 0:
        raise MeteorError(f"vdd_ip absorbs {-power * 1e3:.4g} mW, so it is not the IP's supply source")

    # detector release: when hold falls, how large the tank swing is and where vctrl sits
    release = measure.rising_edge(t, -plot[args.hold])
    times, amplitude = measure.envelope(t, plot["out_p"] - plot["out_n"], TANK_HYSTERESIS)
    if not times[0] <= release <= times[-1]:
        raise MeteorError(f"hold falls at {release * 1e9:.3f} ns, outside the tank's oscillation")

    _print("locked", int(found.locked))
    if found.locked:
        _print("lock_ns", found.time * 1e9)
        _print("f_avg_mhz", frequency / 1e6)
        _print("vctrl_ripple_mv", measure.peak_to_peak(t, vctrl, start, end) * 1e3)
        _print("power_mw", power * 1e3)
    else:
        # The rows that read these figures hold for a locked run only, so they must fail here.
        # A lock time of the run's length would pass the lock-time row in a short run, and a
        # control node stuck at a rail would pass the ripple row.
        print(f"# not locked: {found.reason}; no lock_ns, f_avg_mhz, vctrl_ripple_mv or power_mw")
        print(f"# last 40 ns: {frequency / 1e6:.6g} MHz, vctrl {measure.peak_to_peak(t, vctrl, start, end) * 1e3:.4g} mV pp")
    _print("vctrl_v", measure.mean_value(t, vctrl, start, end))
    _print("vtest_v", measure.mean_value(t, vtest, start, end))
    _print("sim_end_ns", end * 1e9)
    _print("release_ns", (release - enable) * 1e9)
    _print("release_amp_mv", np.interp(release, times, amplitude) * 1e3)
    _print("release_vctrl_v", np.interp(release, t, vctrl))


def supply(args):
    plot = _plot(args, "supply")
    t, crossings = _tank(plot)
    begin = args.from_ns * 1e-9
    if not t[0] < begin < t[-1]:
        raise MeteorError(f"--from-ns {args.from_ns} lies outside the run (0 to {t[-1] * 1e9:.3f} ns)")
    before = measure.average_frequency(crossings, begin - TAIL, begin)
    _print("f_before_mhz", before / 1e6)
    _print("vdd_pp_mv", measure.peak_to_peak(t, plot["vdd"], begin, t[-1]) * 1e3)

    # The row starts from the locked state, so a loop still settling at the first edge gives no figure.
    if abs(before / TARGET - 1.0) > SETTLED_TOLERANCE:
        print(f"# not settled: {(before / TARGET - 1.0) * 100:+.4f}% over the 40 ns before the first edge; no push_pct")
        return
    deviation = measure.peak_deviation(crossings, begin, crossings[-1], REFERENCE_PERIOD, TARGET)
    _print("push_pct", abs(deviation))


def vco_start(args):
    plot = _plot(args, "vco_start")
    t = plot["time"]
    enable = measure.rising_edge(t, plot["en"])
    times, amplitude = measure.envelope(t, plot["out_p"] - plot["out_n"], TANK_HYSTERESIS)
    tail = times >= t[-1] - START_TAIL
    if tail.sum() < 2:
        raise MeteorError("out_p - out_n does not oscillate through the last 5 ns")
    final = amplitude[tail].mean()
    crossings = measure.rising_crossings(t, plot["out_p"] - plot["out_n"], 0.0, TANK_HYSTERESIS)
    frequency = measure.average_frequency(crossings, crossings[-1] - START_TAIL, crossings[-1])
    _print("start_ns", measure.entry_time(times, amplitude, enable, 0.9 * final, np.inf) * 1e9)
    _print("amp_mv", final * 1e3)
    _print("f_mhz", frequency / 1e6)


def div_start(args):
    plot = _plot(args, "div_start")
    t, en = plot["time"], plot["en"]
    enable = measure.rising_edge(t, en)
    middle = en.max() / 2
    start = measure.divider_start(t, plot["clk"], plot["q"], enable, middle, hysteresis=0.1 * middle)
    _print("start_ns", start * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meteor.post")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--raw", help="raw file name in the run folder (default NAME.raw)")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("loop", help="lock, frequency, ripple and power of the whole loop")
    command.add_argument("--vctrl", default="v(xdut.vctrl)", help="loop-filter node as saved in the raw file")
    command.add_argument("--hold", default="v(xdut.hold)", help="detector start hold as saved in the raw file")
    command.set_defaults(run=loop)
    command = commands.add_parser("supply", help="supply pushing from --from-ns to the end")
    command.add_argument("--from-ns", type=float, required=True)
    command.set_defaults(run=supply)
    commands.add_parser("vco_start", help="VCO start-up time from en").set_defaults(run=vco_start)
    commands.add_parser("div_start", help="divider start-up time from en").set_defaults(run=div_start)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeteorError as error:
        print(f"meteor.post {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
