"""The drawn core's tank branch figures: cut and sheet arithmetic, the 1 ohm rule and the mirror."""

import importlib.util
import math
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def core():
    spec = importlib.util.spec_from_file_location("vco_core_layout", ROOT / "layout/vco_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(core):
    return core.build()


def test_cuts_in_parallel_and_squares_in_series(core):
    lay = core.Layout()
    lay.add_cuts("b", core.VIA1, 40)
    lay.add_metal("b", core.METAL2, 10.0, "Metal2")
    (_, n, via), (_, sq, metal) = lay.branches["b"]
    assert n == 40 and math.isclose(via, 9.0 / 40)
    assert sq == 10.0 and math.isclose(metal, 0.88)


def test_a_branch_without_cuts_is_an_error(core):
    lay = core.Layout()
    with pytest.raises(SystemExit):
        lay.add_cuts("b", core.TOPVIA2, 0)


def test_report_names_a_branch_over_one_ohm(core, capsys):
    lay = core.Layout()
    lay.add_cuts("fixed capacitor, out_p", core.VIA1, 8)        # 1.125 ohm
    lay.add_cuts("band 0 unit, out_p", core.VIA1, 10)           # 0.9 ohm
    lay.add_cuts("NMOS pair gate, out_p", core.VIA1, 2)         # a gate path, printed only
    over = core.report(lay, {"straps": {}, "strap_width": 14.0})
    assert over == ["fixed capacitor, out_p"]
    assert "NMOS pair gate, out_p" in capsys.readouterr().out


def test_every_tank_branch_of_the_drawn_core_under_one_ohm(core, drawn, capsys):
    lay, info = drawn
    assert core.report(lay, info) == []
    names = {name.split(",")[0] for name in lay.branches}
    for kind in ("NMOS pair drain", "PMOS pair drain", "fixed capacitor", "band 1 unit", "band 0 unit",
                 "varactor path"):
        assert kind in names


def test_out_p_and_out_n_branches_drawn_alike(drawn):
    lay, _ = drawn
    for name, items in lay.branches.items():
        if not name.endswith("out_p"):
            continue
        other = lay.branches[name.replace("out_p", "out_n")]
        total_p = sum(ohm for _, _, ohm in items)
        total_n = sum(ohm for _, _, ohm in other)
        # band 1's switch has an odd stripe count, so one side has one stripe more
        assert total_n == pytest.approx(total_p, rel=0.25), name


def test_no_two_nets_closer_than_their_spacing(drawn):
    lay, _ = drawn
    assert lay.check() == []


def test_drawn_core_keeps_the_space_beside_wide_lines(core, drawn):
    lay, _ = drawn
    assert core.wide_space_faults(lay.cell) == []


def _two_plates(layer, width, height, gap, run=None):
    """Two plates of one width side by side on one layer, gap apart; the second is run high, where given."""
    cell = gdstk.Cell("t")
    cell.add(gdstk.rectangle((0, 0), (width, height), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.rectangle((width + gap, 0), (2 * width + gap, run or height), layer=layer[0], datatype=layer[1]))
    return cell


def test_wide_space_rules_on_hand_drawn_plates(core):
    # the band plates' first drawing: 7.8 um plates 0.21 um apart over 12.5 um
    assert core.wide_space_faults(_two_plates(core.METAL3, 7.8, 12.5, 0.21)) == [("M3.e", 7.905, 6.25, 0.21)]
    assert core.wide_space_faults(_two_plates(core.METAL3, 7.8, 12.5, 0.24)) == []
    # lines no wider than 0.39 um may stand 0.21 um apart
    assert core.wide_space_faults(_two_plates(core.METAL4, 0.39, 12.5, 0.21)) == []
    # a parallel run of 1 um or less keeps only the 0.21 um space
    assert core.wide_space_faults(_two_plates(core.METAL5, 7.8, 12.5, 0.21, run=1.0)) == []
    # the varactor strips' first drawing: 12 um strips 0.28 um apart over 32.5 um
    assert core.wide_space_faults(_two_plates(core.METAL4, 12.0, 32.5, 0.28)) == [("M4.f", 12.14, 16.25, 0.28)]
    assert core.wide_space_faults(_two_plates(core.METAL4, 9.4, 32.5, 0.28)) == []
    # Metal1 has its own figures: 0.22 um beside lines wider than 0.3 um
    assert core.wide_space_faults(_two_plates(core.METAL1, 0.5, 5.0, 0.2)) == [("M1.e", 0.6, 2.5, 0.2)]
    # the rule holds across the short side as well
    cell = gdstk.Cell("t")
    cell.add(gdstk.rectangle((0, 0), (5.0, 2.0), layer=30))
    cell.add(gdstk.rectangle((0, 2.2), (5.0, 4.2), layer=30))
    assert core.wide_space_faults(cell) == [("M3.e", 2.5, 2.1, 0.2)]
