"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic writes one device per finger. Fingers with the same model, gate, bulk, length, width and
other parameters and the same pair of diffusion nets (either orientation) become one device with
m set to their count. PSP's own finger count (ng) is not used for this, because it models a
multi-finger device with shared diffusions and gives about 30% less gate and drain capacitance
than the same fingers drawn apart, as this core's are. Magic also puts the whole area and
perimeter of a shared diffusion on one finger and writes as=0 on the others, which makes the
kit's model recompute that finger's junctions, so the diffusion of each net is spread over every
finger on it in proportion to width instead. Every other line (capacitors, resistors, MIM
devices, comments) is copied as it is.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import MeteorError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise MeteorError(f"not a number: {text!r}")
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * SCALE.get(suffix, 1.0)


def _lines(text):
    """Physical lines joined at their '+' continuations, with their first line number."""
    joined = []
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise MeteorError(f"line {number_}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number_, stripped))
    return joined


class Finger:
    def __init__(self, line_number, tokens):
        self.line = line_number
        self.name = tokens[0]
        nodes = [token for token in tokens[1:] if "=" not in token]
        if len(nodes) != 5:
            raise MeteorError(f"line {line_number}: {self.name} has {len(nodes) - 1} nodes, a MOS needs 4")
        self.drain, self.gate, self.source, self.bulk = nodes[:4]
        self.model = nodes[4]
        self.params = {}
        for token in tokens[1 + len(nodes):]:
            if "=" not in token:
                raise MeteorError(f"line {line_number}: {self.name} has {token!r} after its parameters")
            key, value = token.split("=", 1)
            self.params[key.lower()] = value
        for key in ("w", "l") + JUNCTIONS:
            if key not in self.params:
                raise MeteorError(f"line {line_number}: {self.name} has no {key}")
        self.m = int(round(number(self.params.get("m", "1"))))
        # width of the whole device, on which its share of each net's diffusion is taken
        self.w = number(self.params["w"]) * self.m
        if self.w <= 0 or self.m < 1:
            raise MeteorError(f"line {line_number}: {self.name} has w={self.params['w']} m={self.m}")

    def key(self):
        rest = tuple(sorted((k, v) for k, v in self.params.items() if k not in ("w", "l", "m") + JUNCTIONS))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                number(self.params["l"]), number(self.params["w"]), rest)


def _is_mos(tokens):
    return tokens[0][:1] in "xX" and any(token in MOS_MODELS for token in tokens if "=" not in token)


def merge(text, join=True):
    """The merged netlist as text, and the number of MOS devices before and after.

    With join False every finger stays a device of its own and only the diffusion is spread,
    which is Magic's netlist as the merged one sees it.
    """
    lines = _lines(text)
    fingers = []
    for line_number, line in lines:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()
        if head in (".subckt", ".ends", ".end") or head[0] in "cr":
            continue
        if head[0] != "x":
            raise MeteorError(f"line {line_number}: cannot read {tokens[0]!r}, only X, C, R and .subckt lines")
        if _is_mos(tokens):
            fingers.append(Finger(line_number, tokens))
        elif sum("=" not in token for token in tokens[1:]) < 2:
            raise MeteorError(f"line {line_number}: {tokens[0]} names no subcircuit")

    # each net's diffusion, per model, and the width that shares it
    area = defaultdict(float)
    width = defaultdict(float)
    for finger in fingers:
        for net, (a, p) in ((finger.drain, ("ad", "pd")), (finger.source, ("as", "ps"))):
            area[finger.model, net, "a"] += number(finger.params[a])
            area[finger.model, net, "p"] += number(finger.params[p])
            width[finger.model, net] += finger.w
    for (model, net, kind), total in area.items():
        if total <= 0:
            raise MeteorError(f"net {net} has no diffusion {'area' if kind == 'a' else 'perimeter'} on {model}")

    groups = {}
    for finger in fingers:
        groups.setdefault(finger.key() if join else finger.line, []).append(finger)

    merged = {}
    for group in groups.values():
        first = group[0]
        share = {}
        for side, net in (("d", first.drain), ("s", first.source)):
            # a varactor has both sides on one net, where its width was counted twice
            fraction = sum(f.w for f in group) / width[first.model, net]
            share[side] = (area[first.model, net, "a"] * fraction, area[first.model, net, "p"] * fraction)
        # the kit's model multiplies the junctions by m as well, so they are given for one finger
        count = sum(f.m for f in group)
        params = dict(first.params)
        params["m"] = str(count)
        params["ad"], params["pd"] = (_format(v / count) for v in share["d"])
        params["as"], params["ps"] = (_format(v / count) for v in share["s"])
        order = ["w", "l"] + [k for k in first.params if k not in ("w", "l", "m") + JUNCTIONS] + ["m"] + list(JUNCTIONS)
        fields = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
        fields += [f"{k}={params[k]}" for k in order]
        merged[first.line] = (" ".join(fields), {f.line for f in group})

    out = []
    dropped = set()
    for line_number, line in lines:
        if line_number in merged:
            out.append(merged[line_number][0])
            dropped |= merged[line_number][1] - {line_number}
        elif line_number not in dropped:
            out.append(line)
    return "\n".join(out) + "\n", len(fingers), len(merged)


def _format(value):
    return f"{value:.9g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meteor.fingers", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="netlist written by signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--spread-only", action="store_true",
                        help="spread the diffusion over the fingers but keep every finger, for comparison runs")
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.netlist.read_text(), join=not args.spread_only)
    except (OSError, MeteorError) as error:
        print(f"meteor.fingers: {args.netlist}: error: {error}", file=sys.stderr)
        return 1
    done = f"{before} MOS fingers merged into {after} devices" if not args.spread_only else \
        f"diffusion spread over {before} MOS fingers"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* generated by python3 -m meteor.fingers from {args.netlist}: {done}\n" + text)
    print(f"{args.output}: {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
