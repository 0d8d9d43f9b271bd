import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meteor import post
from rawwrite import write_raw
from signals import F0, T_REF, differential, settling_phase, stepped_phase, times

ROOT = Path(__file__).resolve().parents[1]
EN_MIDDLE = 2.025e-9


def enable(t, at=2e-9):
    return np.interp(t, [0, at, at + 50e-12, 1], [0, 0, 1.2, 1.2])


def figures(capsys, *argv):
    code = post.main(list(argv))
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return code, values, out.err


def loop_waves(t, phase, current=-5e-3):
    out_p, out_n = differential(phase, amplitude=0.8)
    vctrl = 0.4 + 1e-3 * np.sign(np.sin(2 * np.pi * 1.3e9 * t + 0.1))
    vctrl[t < 50e-9] = 0.1
    hold = 1.2 - enable(t, 30e-9)
    return {"time": t, "v(out_p)": out_p, "v(out_n)": out_n, "v(en)": enable(t), "v(xdut.vctrl)": vctrl,
            "v(vctrl_test)": np.full(t.size, 0.39), "v(vdd)": np.full(t.size, 1.2), "i(vdd_ip)": np.full(t.size, current),
            "v(xdut.hold)": hold}


@pytest.fixture(scope="module")
def loop_case():
    t = times(200e-9, 1 / F0 / 50, uneven=True)
    return t, settling_phase(t, EN_MIDDLE, 20e-9, 0.05)


def test_loop_figures(tmp_path, capsys, loop_case):
    t, phase = loop_case
    write_raw(tmp_path / "loop.raw", loop_waves(t, phase))
    code, values, _ = figures(capsys, "--dir", str(tmp_path), "loop")
    assert code == 0
    gain = np.expm1(8 * T_REF / 20e-9) / (8 * T_REF / 20e-9)
    assert values["locked"] == 1
    assert values["lock_ns"] == pytest.approx(20 * np.log(0.05 * gain / 1e-3), abs=0.05)
    last = np.interp(t[-1] - 0.4e-9, t, phase)
    expected = (last - np.interp(t[-1] - 0.4e-9 - 40e-9, t, phase)) / 40e-9
    assert values["f_avg_mhz"] == pytest.approx(expected / 1e6, abs=0.02)
    assert values["vctrl_ripple_mv"] == pytest.approx(2.0, rel=1e-6)
    assert values["power_mw"] == pytest.approx(6.0, rel=1e-9)
    assert values["vctrl_v"] == pytest.approx(0.4, abs=1e-4)
    assert values["vtest_v"] == pytest.approx(0.39, rel=1e-9)
    assert values["sim_end_ns"] == pytest.approx(t[-1] * 1e9)
    assert values["release_ns"] == pytest.approx(30.025 - EN_MIDDLE * 1e9, abs=1e-3)
    assert values["release_amp_mv"] == pytest.approx(800, rel=1e-3)
    assert values["release_vctrl_v"] == pytest.approx(0.1, abs=1e-6)


UNLOCKED_FIGURES = ("lock_ns", "f_avg_mhz", "vctrl_ripple_mv", "power_mw")


def test_loop_not_locked_prints_no_row_figures(tmp_path, capsys):
    # 160 ns run that leaves the band 20 ns before its end
    t = times(160e-9, 1 / F0 / 20)
    write_raw(tmp_path / "loop.raw", loop_waves(t, stepped_phase(t, [0, 30e-9, 140e-9], [0.9 * F0, F0, 1.002 * F0])))
    code, values, _ = figures(capsys, "--dir", str(tmp_path), "loop")
    assert code == 0
    assert values["locked"] == 0
    assert not set(UNLOCKED_FIGURES) & set(values)
    assert values["sim_end_ns"] == pytest.approx(160, abs=1e-3)


def test_loop_stuck_at_a_rail_prints_no_row_figures(tmp_path, capsys):
    # a mismatch sample whose control node sits flat at the rail, 3% below the target
    t = times(160e-9, 1 / F0 / 20)
    waves = loop_waves(t, 0.97 * F0 * t)
    waves["v(xdut.vctrl)"] = np.where(t < 50e-9, 0.1, 1.2)
    write_raw(tmp_path / "loop.raw", waves)
    code, values, out = figures(capsys, "--dir", str(tmp_path), "loop")
    assert code == 0
    assert values["locked"] == 0
    assert not set(UNLOCKED_FIGURES) & set(values)
    assert values["vctrl_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("damage", ["missing file", "missing vector", "truncated", "absorbing supply", "no oscillation",
                                    "hold never falls", "hold falls before the tank swings"])
def test_loop_failures(tmp_path, capsys, damage):
    t = times(100e-9, 1 / F0 / 20)
    waves = loop_waves(t, F0 * t, current=5e-3 if damage == "absorbing supply" else -5e-3)
    if damage == "missing vector":
        del waves["v(xdut.vctrl)"]
    if damage == "no oscillation":
        waves["v(out_p)"] = waves["v(out_n)"] + 0.3
    if damage == "hold never falls":
        waves["v(xdut.hold)"] = np.full(t.size, 1.2)
    if damage == "hold falls before the tank swings":
        waves["v(xdut.hold)"] = 1.2 - enable(t, 1e-9)
        swinging = t > 10e-9
        waves["v(out_p)"] = np.where(swinging, waves["v(out_p)"], 0.6)
        waves["v(out_n)"] = np.where(swinging, waves["v(out_n)"], 0.6)
    path = write_raw(tmp_path / "loop.raw", waves)
    if damage == "missing file":
        path.unlink()
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-64])
    code, values, err = figures(capsys, "--dir", str(tmp_path), "loop")
    assert code == 1 and "error" in err
    assert "locked" not in values


def supply_raw(path, settled_frequency=F0):
    t = times(210e-9, 1 / F0 / 50)
    edges = [0, 60e-9, 120e-9, 170e-9]
    phase = stepped_phase(t, edges, np.array([0.99 * F0, settled_frequency, 1.0008 * F0, 0.9988 * F0]))
    out_p, out_n = differential(phase)
    vdd = np.where((t > 120e-9) & (t < 170e-9), 1.225, 1.2)
    vdd[t >= 170e-9] = 1.175
    return write_raw(path, {"time": t, "v(out_p)": out_p, "v(out_n)": out_n, "v(en)": np.full(t.size, 1.2),
                            "v(vdd)": vdd})


def test_supply_pushing(tmp_path, capsys):
    supply_raw(tmp_path / "supply.raw")
    code, values, _ = figures(capsys, "--dir", str(tmp_path), "supply", "--from-ns", "120")
    assert code == 0
    assert values["push_pct"] == pytest.approx(0.12, abs=2e-3)
    assert values["f_before_mhz"] == pytest.approx(2600, abs=0.01)
    assert values["vdd_pp_mv"] == pytest.approx(50, rel=1e-9)
    code, _, err = figures(capsys, "--dir", str(tmp_path), "supply", "--from-ns", "300")
    assert code == 1 and "outside" in err


def test_supply_not_settled_prints_no_pushing(tmp_path, capsys):
    # 0.02% off over the 40 ns before the first edge, twice the settling tolerance
    supply_raw(tmp_path / "supply.raw", settled_frequency=1.0002 * F0)
    code, values, _ = figures(capsys, "--dir", str(tmp_path), "supply", "--from-ns", "120")
    assert code == 0
    assert "push_pct" not in values
    assert values["f_before_mhz"] == pytest.approx(2600.52, abs=0.01)


def test_vco_start(tmp_path, capsys):
    t = times(40e-9, 1 / F0 / 40)
    en_at, tau = 2e-9, 3e-9
    growth = 0.6 * (1 - np.exp(-np.maximum(t - en_at - 25e-12, 0) / tau))
    out_p = 0.55 + growth / 2 * np.sin(2 * np.pi * F0 * t)
    out_n = 0.55 - growth / 2 * np.sin(2 * np.pi * F0 * t)
    write_raw(tmp_path / "vco_start.raw", {"time": t, "v(out_p)": out_p, "v(out_n)": out_n, "v(en)": enable(t, en_at)})
    code, values, _ = figures(capsys, "--dir", str(tmp_path), "vco_start")
    assert code == 0
    assert values["start_ns"] == pytest.approx(tau * np.log(10) * 1e9, abs=1 / F0 * 1e9)
    assert values["amp_mv"] == pytest.approx(600, rel=2e-3)
    assert values["f_mhz"] == pytest.approx(2600, rel=1e-4)


def test_vco_start_without_oscillation_fails(tmp_path, capsys):
    t = times(20e-9, 5e-12)
    write_raw(tmp_path / "vco_start.raw", {"time": t, "v(out_p)": np.full(t.size, 0.55),
                                           "v(out_n)": np.full(t.size, 0.55), "v(en)": enable(t)})
    code, _, err = figures(capsys, "--dir", str(tmp_path), "vco_start")
    assert code == 1 and "error" in err


def divider_raw(path, toggles=True):
    t = times(20e-9, 1 / F0 / 40)
    clock = 0.6 + 0.6 * np.tanh(4 * np.sin(2 * np.pi * F0 * t))
    phase = np.where(t > 4e-9, F0 / 2 * (t - 4e-9), 0.0) - 0.25 if toggles else np.full(t.size, -0.25)
    output = 0.6 + 0.6 * np.tanh(4 * np.sin(2 * np.pi * phase))
    return write_raw(path, {"time": t, "v(clk)": clock, "v(q)": output, "v(en)": enable(t, 1e-9)})


def test_div_start(tmp_path, capsys):
    divider_raw(tmp_path / "div_start.raw")
    code, values, _ = figures(capsys, "--dir", str(tmp_path), "div_start")
    assert code == 0
    assert values["start_ns"] == pytest.approx(4 + 0.25 / (F0 / 2) * 1e9 - 1.025, abs=1e-3)


def test_div_start_without_toggling_fails(tmp_path, capsys):
    divider_raw(tmp_path / "div_start.raw", toggles=False)
    code, _, err = figures(capsys, "--dir", str(tmp_path), "div_start")
    assert code == 1 and "error" in err


def test_command_line_uses_signoff_dir(tmp_path):
    divider_raw(tmp_path / "div_start.raw")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "meteor.post", "div_start"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("start_ns = ")
    (tmp_path / "div_start.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "meteor.post", "div_start"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "raw file not found" in done.stderr
