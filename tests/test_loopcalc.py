import io

import numpy as np
import pytest

from meteor import loopcalc

ICP = 700e-6
KVCO = 600e6


def type_two(**changes):
    """Pump, R1 and C1 alone: no C2, no varactor network, no delay."""
    settings = dict(icp=ICP, kvco=KVCO, r1=450.0, c1=90e-12, c2=0.0, network=False, delay=0.0)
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


def test_third_order_peak_margin():
    # With C2 the phase peaks at wc = 1/sqrt(tz tp), where the margin is
    # atan(sqrt(b)) - atan(1/sqrt(b)) with b = (C1 + C2)/C2. The pump current is set so
    # that the loop crosses there.
    r1, c1, c2 = 450.0, 90e-12, 2e-12
    b = (c1 + c2) / c2
    wc = np.sqrt(b) / (r1 * c1)
    k = wc ** 2 * (c1 + c2) / np.sqrt(b)
    loop = type_two(c2=c2, icp=k * loopcalc.DIVIDE / KVCO)
    fc, pm = loopcalc.phase_margin(loop)
    assert fc == pytest.approx(wc / (2 * np.pi), rel=1e-6)
    assert pm == pytest.approx(np.degrees(np.arctan(np.sqrt(b)) - np.arctan(1 / np.sqrt(b))), abs=1e-6)
    # either side of the peak the margin is lower
    assert loopcalc.phase_margin(type_two(c2=c2, icp=2 * loop.icp))[1] < pm
    assert loopcalc.phase_margin(type_two(c2=c2, icp=loop.icp / 2))[1] < pm


def test_doubled_pump_moves_the_margin():
    # type two: twice Icp raises the crossover and the zero's phase at it
    _, pm = loopcalc.phase_margin(type_two())
    fc2, pm2 = loopcalc.phase_margin(type_two(icp=2 * ICP))
    assert fc2 == pytest.approx(analytic(type_two(icp=2 * ICP))[0], rel=1e-6)
    assert pm2 > pm + 5

    # the first filter's loop at tt, past its peak: twice Icp costs margin
    loop = loopcalc.corner_loop("tt", loopcalc.FIRST)
    fc, pm = loopcalc.phase_margin(loop)
    fc2, pm2 = loopcalc.phase_margin(loopcalc.replace(loop, icp=2 * loop.icp))
    assert fc2 > 1.3 * fc
    assert pm2 < pm - 3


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


def test_ripple_attenuation_of_a_single_section():
    # network resistors at zero and no middle plate: vctrl is the varactor node
    loop = type_two(r_network=0.0, c_network=0.0, network=True)
    assert loopcalc.ripple_attenuation(loop) == pytest.approx(0.0, abs=1e-9)
    # a bare C2 behind one 250 ohm section: a first-order divider
    loop = type_two(c2=2e-12, r1=1e15, r_network=125.0, c_network=0.0)
    w = 2 * np.pi * loopcalc.RIPPLE
    expected = 20 * np.log10(abs(1 + 1j * w * 250.0 * 2e-12))
    assert loopcalc.ripple_attenuation(loop) == pytest.approx(expected, rel=1e-6)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loopcalc.crossover(type_two(icp=1e-15))


def test_candidates_hold_the_floors():
    for lowest, filt, margins in loopcalc.candidates((450.0,), (90e-12,), (2e-12,)):
        assert lowest >= loopcalc.MARGIN_FLOOR
        assert set(margins) == set(loopcalc.CORNERS)


def test_printout_names_its_command():
    out = io.StringIO()
    loopcalc.report(out)
    first = out.getvalue().splitlines()[0]
    assert "meteor/loopcalc.py" in first and "python3 -m meteor.loopcalc" in first
