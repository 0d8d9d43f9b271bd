"""Linear loop calculation of the charge-pump loop: crossover and phase margin per corner."""

import argparse
import itertools
import sys
from dataclasses import dataclass, replace

import numpy as np

REFERENCE = 1.3e9
DIVIDE = 2
DELAY = 0.5 / REFERENCE
MARGIN_FLOOR = 50.0
# 2f0 from the varactor node to vctrl, attenuation the plan asks of the network and C2
RIPPLE = 2 * 2.6e9
RIPPLE_FLOOR = 40.0

# varactor network in vco_ctrl, as drawn
R_NETWORK = 250.0
C_NETWORK = 1e-12


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float

    def label(self):
        return f"R1 {self.r1:.0f} ohm, C1 {self.c1 * 1e12:.0f} pF, C2 {self.c2 * 1e12:.1f} pF"


# R1 with its contacts at tt: 1030 ohm for the first filter's 2 um by 7.7 um, 448 ohm as drawn now
FIRST = Filter(1030.0, 25e-12, 0.3e-12)
DRAWN = Filter(448.46, 90e-12, 3e-12)

# Simulated inputs at each corner, schematic core.
# icp_block_ua: cp_block's icp_ua, on an ideal 20 uA bias input, at the middle of the window;
#   the up current at the lock point is within 0.3% of it
#   (signoff sim benches/blocks.toml cp_block --corner C -j 1 --out build/cp_C).
# tuning: vco_block's tuning points (V, MHz) either side of the lock point, the gates settled
#   at each (signoff sim benches/blocks.toml vco_block --corner C -j 1 --out build/vco_C).
# From ctrl_node at the loop's lock point vlock
#   (signoff sim benches/blocks.toml ctrl_node --corner C -j 1 --out build/ctrl_C):
#   f_lock_mhz, the schematic core's frequency there, which is some 4% above the extracted
#   core's 2.6 GHz at the same control voltage;
#   bias_cp_ua, the bias block's ib_cp output (i_cp_ua), which scales the pump current;
#   kvco_local_mhzv, the gain from a 10 mV step on vctrl with the core oscillating;
#   c_var_pf, the capacitance behind the network (the varactors, the 15 um plate on vvar and
#   their wires), from the charge of that step less the network's middle plate;
#   c_pump_pf, the pump, its amplifier and the top-level wire on vctrl, switches off;
#   r1_ohm, r_net_ohm and c1_plate_pf, a drawn R1, network resistor and C1 plate.
# The loop takes kvco_local_mhzv, which is 10 to 14% below the slope of the settled tuning
# curve at the lock point. The cause is not known. The varactor gates follow under 1% of the
# step, so their coupling to the tank does not explain it.
CORNERS = {
    "tt": {
        "icp_block_ua": 704.98, "tuning": ((0.25, 2648.97), (0.3425, 2708.01), (0.435, 2764.45)),
        "vlock": 0.35, "f_lock_mhz": 2711.7, "bias_cp_ua": 21.004, "kvco_local_mhzv": 537.32,
        "c_var_pf": 1.5799, "c_pump_pf": 0.30844, "r1_ohm": 448.46, "r_net_ohm": 249.80, "c1_plate_pf": 15.016,
    },
    "slow": {
        "icp_block_ua": 615.99, "tuning": ((0.25, 2667.73), (0.3125, 2709.99), (0.375, 2751.26)),
        "vlock": 0.34, "f_lock_mhz": 2729.1, "bias_cp_ua": 20.814, "kvco_local_mhzv": 595.48,
        "c_var_pf": 1.7156, "c_pump_pf": 0.20769, "r1_ohm": 488.12, "r_net_ohm": 271.70, "c1_plate_pf": 16.512,
    },
    "fast": {
        "icp_block_ua": 779.26, "tuning": ((0.25, 2630.13), (0.3725, 2708.82), (0.495, 2784.27)),
        "vlock": 0.39, "f_lock_mhz": 2719.4, "bias_cp_ua": 22.850, "kvco_local_mhzv": 551.53,
        "c_var_pf": 1.6120, "c_pump_pf": 0.43731, "r1_ohm": 410.15, "r_net_ohm": 228.56, "c1_plate_pf": 13.520,
    },
}
BLOCK_BIAS_UA = 20.0


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    r1: float = DRAWN.r1
    c1: float = DRAWN.c1
    c2: float = DRAWN.c2
    r_network: float = R_NETWORK
    c_network: float = C_NETWORK
    c_var: float = 1.3e-12
    delay: float = DELAY
    divide: int = DIVIDE
    network: bool = True


def open_loop(loop, f):
    """Open-loop gain from reference phase to feedback phase at frequency f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)

    # filter admittance at vctrl
    y_filter = s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1))

    # varactor network: vctrl, R, the middle plate, R, the varactor node
    if loop.network:
        z_var = 1 / (s * loop.c_var)
        z_far = loop.r_network + z_var
        y_middle = s * loop.c_network + 1 / z_far
        z_near = loop.r_network + 1 / y_middle
        y_network = 1 / z_near
        transfer = (1 / y_middle) / z_near * z_var / z_far
    else:
        y_network = 0
        transfer = 1

    z_control = 1 / (y_filter + y_network)

    # pump in A/rad, VCO in rad/s/V, divider, half-period sampling delay
    detector = loop.icp / (2 * np.pi)
    oscillator = 2 * np.pi * loop.kvco / s
    return detector * z_control * transfer * oscillator / loop.divide * np.exp(-s * loop.delay)


def ripple_attenuation(loop, f=RIPPLE):
    """Attenuation (dB) from the varactor node back to vctrl through the network."""
    s = 2j * np.pi * f
    z_control = 1 / (s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1)))
    z_back = loop.r_network + z_control
    z_middle = 1 / (s * loop.c_network + 1 / z_back)
    gain = z_middle / (loop.r_network + z_middle) * z_control / z_back
    return -20 * np.log10(abs(gain))


def crossover(loop, low=1e4, high=1e10):
    """Unity-gain frequency, by bisection on a log scale; the gain falls through it once."""
    if not abs(open_loop(loop, low)) > 1 > abs(open_loop(loop, high)):
        raise ValueError("the gain does not cross unity between the search limits")
    for _ in range(64):
        middle = np.sqrt(low * high)
        if abs(open_loop(loop, middle)) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def phase_margin(loop):
    """Crossover (Hz) and phase margin (deg)."""
    fc = crossover(loop)
    return fc, 180 + np.degrees(np.angle(open_loop(loop, fc)))


def corner_icp(name):
    figures = CORNERS[name]
    return figures["icp_block_ua"] * figures["bias_cp_ua"] / BLOCK_BIAS_UA * 1e-6


def corner_scales(name):
    """Resistor and capacitor scale of a corner against tt, from the drawn R1 and C1 plate."""
    figures, typical = CORNERS[name], CORNERS["tt"]
    return figures["r1_ohm"] / typical["r1_ohm"], figures["c1_plate_pf"] / typical["c1_plate_pf"]


def curve_gain(name):
    """Slope (MHz/V) at the lock point of a parabola through the three tuning points."""
    volts, megahertz = np.array(CORNERS[name]["tuning"]).T
    return np.polyval(np.polyder(np.polyfit(volts, megahertz, 2)), CORNERS[name]["vlock"])


def corner_loop(name, filt, icp=None, kvco=None):
    """The loop at a corner: values at tt scaled by the corner's measured devices."""
    figures = CORNERS[name]
    r_scale, c_scale = corner_scales(name)
    return Loop(
        icp=corner_icp(name) if icp is None else icp,
        kvco=figures["kvco_local_mhzv"] * 1e6 if kvco is None else kvco,
        r1=filt.r1 * r_scale,
        c1=filt.c1 * c_scale,
        c2=filt.c2 * c_scale + figures["c_pump_pf"] * 1e-12,
        r_network=figures["r_net_ohm"],
        c_network=C_NETWORK * c_scale,
        c_var=figures["c_var_pf"] * 1e-12,
    )


def corner_margins(filt):
    """Crossover and margin at each corner, on its own Icp and Kvco."""
    return {name: phase_margin(corner_loop(name, filt)) for name in CORNERS}


def spread_margin(filt, name, scales=(0.85, 1.0, 1.15), gains=(400e6, 600e6, 800e6)):
    """Lowest margin at a corner over Icp within 15% and Kvco over the plan's range."""
    nominal = corner_loop(name, filt)
    return min(phase_margin(replace(nominal, icp=nominal.icp * s, kvco=k))[1]
               for s, k in itertools.product(scales, gains))


def candidates(resistors, first, second):
    """Filters from the grid that hold the margin floor and the 2f0 floor at every corner,
    highest margin floor first."""
    held = []
    for r1, c1, c2 in itertools.product(resistors, first, second):
        filt = Filter(r1, c1, c2)
        margins = corner_margins(filt)
        lowest = min(pm for _, pm in margins.values())
        ripple = min(ripple_attenuation(corner_loop(n, filt)) for n in CORNERS)
        if lowest >= MARGIN_FLOOR and ripple >= RIPPLE_FLOOR:
            held.append((lowest, filt, margins))
    held.sort(key=lambda item: -item[0])
    return held


def report(out):
    def line(text=""):
        print(text, file=out)

    line("# generated by meteor/loopcalc.py: python3 -m meteor.loopcalc > doc/loop_calc.txt")
    line()
    line(f"N = {DIVIDE}, reference {REFERENCE / 1e9:.1f} GHz, sampling delay {DELAY * 1e12:.0f} ps, "
         f"network {R_NETWORK:.0f} ohm, {C_NETWORK * 1e12:.1f} pF, {R_NETWORK:.0f} ohm")
    line("Values at tt scale with the corner's drawn R1 and C1 plate, and C2 carries the pump's load.")
    line()

    # inputs
    line("corner  vlock V  f MHz  Icp uA  Kvco MHz/V (step, curve)  Cvar pF  Cpump pF  R scale  C scale")
    for name, figures in CORNERS.items():
        line(f"{name:6s} {figures['vlock']:8.2f} {figures['f_lock_mhz']:6.0f} {corner_icp(name) * 1e6:7.1f} {figures['kvco_local_mhzv']:11.1f} "
             f"{curve_gain(name):8.1f} {figures['c_var_pf']:16.3f} {figures['c_pump_pf']:9.3f} "
             + "".join(f"{scale:9.3f}" for scale in corner_scales(name)))
    line()

    # the two filters, each corner on its own inputs
    for title, filt in (("first filter", FIRST), ("filter as drawn", DRAWN)):
        line(f"{title}: {filt.label()}")
        for name, (fc, pm) in corner_margins(filt).items():
            ripple = ripple_attenuation(corner_loop(name, filt))
            line(f"  {name:6s} fc {fc / 1e6:6.2f} MHz, margin {pm:5.1f} deg, 2f0 from vvar to vctrl -{ripple:4.1f} dB")
        line()

    # spread around each corner: Icp within 15%, Kvco over the plan's range
    gains = (400e6, 500e6, 600e6, 700e6, 800e6)
    scales = (0.85, 1.0, 1.15)
    for title, filt in (("first filter", FIRST), ("filter as drawn", DRAWN)):
        line(f"{title}, margin in deg (crossover in MHz) over Icp within 15% and Kvco 400 to 800 MHz/V")
        for name in CORNERS:
            nominal = corner_loop(name, filt)
            line(f"{name}: Kvco MHz/V " + "".join(f"{k / 1e6:>14.0f}" for k in gains))
            worst = np.inf
            for scale in scales:
                cells = []
                for kvco in gains:
                    fc, pm = phase_margin(replace(nominal, icp=nominal.icp * scale, kvco=kvco))
                    worst = min(worst, pm)
                    cells.append(f"{pm:6.1f} ({fc / 1e6:5.1f})")
                line(f"  Icp {nominal.icp * scale * 1e6:5.0f} uA " + "".join(f"{c:>14s}" for c in cells))
            line(f"  lowest margin {worst:.1f} deg")
        line()

    # alternatives near the drawn filter
    resistors = (350.0, 400.0, 450.0, 500.0, 550.0, 600.0)
    first = (70e-12, 80e-12, 90e-12, 100e-12, 110e-12)
    second = (1e-12, 1.5e-12, 2e-12, 2.5e-12, 3e-12)
    held = candidates(resistors, first, second)
    line(f"filters on the grid R1 {resistors[0]:.0f} to {resistors[-1]:.0f} ohm, "
         f"C1 {first[0] * 1e12:.0f} to {first[-1] * 1e12:.0f} pF, "
         f"C2 {second[0] * 1e12:.1f} to {second[-1] * 1e12:.1f} pF: "
         f"{len(held)} of {len(resistors) * len(first) * len(second)} hold {MARGIN_FLOOR:.0f} deg and "
         f"{RIPPLE_FLOOR:.0f} dB at 2f0 at every corner")
    line("  R1 ohm  C1 pF  C2 pF   margin deg tt/slow/fast   fc MHz tt/slow/fast   spread low deg")
    for lowest, filt, margins in held[:12]:
        pms = "/".join(f"{margins[n][1]:4.1f}" for n in CORNERS)
        fcs = "/".join(f"{margins[n][0] / 1e6:4.1f}" for n in CORNERS)
        spread = min(spread_margin(filt, n) for n in CORNERS)
        line(f"  {filt.r1:6.0f} {filt.c1 * 1e12:6.0f} {filt.c2 * 1e12:6.1f}   {pms:>22s}   {fcs:>19s}   {spread:14.1f}")
    line()


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m meteor.loopcalc", description=__doc__).parse_args(argv)
    report(sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
