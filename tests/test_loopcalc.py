import io

import numpy as np
import pytest

from meteor import loopcalc

ICP = 700e-6
KVCO = 600e6


def type_two(**changes):
    """Pump, R1 and C1 alone: no C2, no varactor network, no delay."""
    settings = dict(icp=ICP, kvco=KVCO, c2=0.0, network=False, delay=0.0)
    settings.update(changes)
    return loopcalc.Loop(**settings)


def analytic(loop):
    # G = K (1 + s R1 C1) / (s^2 C1) with K = Icp Kvco / N; |G| = 1 is a quadratic in w^2
    k = loop.icp * loop.kvco / loop.divide
    a = (k * loop.r1 * loop.c1) ** 2
    w2 = (a + np.sqrt(a ** 2 + 4 * loop.c1 ** 2 * k ** 2)) / (2 * loop.c1 ** 2)
    wc = np.sqrt(w2)
    return wc / (2 * np.pi), np.degrees(np.arctan(wc * loop.r1 * loop.c1))


def test_type_two_margin_is_the_zero_phase():
    loop = type_two()
    fc, pm = loopcalc.phase_margin(loop)
    fc_expected, pm_expected = analytic(loop)
    assert fc == pytest.approx(fc_expected, rel=1e-6)
    assert pm == pytest.approx(pm_expected, abs=1e-6)


def test_divider_and_pump_scale_the_gain():
    # doubling N halves the gain, as halving Icp does
    fc_n, pm_n = loopcalc.phase_margin(type_two(divide=4))
    fc_i, pm_i = loopcalc.phase_margin(type_two(icp=ICP / 2))
    fc, _ = loopcalc.phase_margin(type_two())
    assert fc_n == pytest.approx(fc_i, rel=1e-9)
    assert pm_n == pytest.approx(pm_i, abs=1e-9)
    assert fc_n < 0.75 * fc


def test_delay_takes_its_phase_at_crossover():
    delay = 0.5 / 1.3e9
    fc, pm = loopcalc.phase_margin(type_two())
    fc_d, pm_d = loopcalc.phase_margin(type_two(delay=delay))
    assert fc_d == pytest.approx(fc, rel=1e-9)
    assert pm - pm_d == pytest.approx(360 * fc * delay, abs=1e-6)


def test_ripple_capacitor_and_network_cost_margin():
    _, pm = loopcalc.phase_margin(type_two())
    _, pm_c2 = loopcalc.phase_margin(type_two(c2=2e-12))
    _, pm_net = loopcalc.phase_margin(type_two(c2=2e-12, network=True))
    assert pm > pm_c2 > pm_net


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loopcalc.crossover(type_two(icp=1e-15))


def test_printout_names_its_command():
    out = io.StringIO()
    loopcalc.report(out)
    first = out.getvalue().splitlines()[0]
    assert "meteor/loopcalc.py" in first and "python3 -m meteor.loopcalc" in first
