import subprocess

import numpy as np
import pytest

from meteor import MeteorError, raw
from rawwrite import write_raw

RC_DECK = """rc reader check
.subckt rcsub a b vdd
r1 a mid 1k
c1 mid b 1p
r2 mid vdd 1meg
.ends rcsub
vdd_ip vdd 0 1.2
vin in 0 dc 0 ac 1 pwl(0 0 1n 0 1.001n 1)
xdut in 0 vdd rcsub
.control
set num_threads=1
tran 5p 6n
write rc_bin.raw v(in) v(xdut.mid) i(vdd_ip)
set filetype=ascii
write rc_ascii.raw v(in) v(xdut.mid) i(vdd_ip)
set filetype=binary
ac lin 3 1e6 159.154943e6
write rc_ac.raw v(xdut.mid)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_ngspice_transient_binary(rc_run):
    plot = raw.read(rc_run / "rc_bin.raw")
    assert plot.names == ["time", "v(in)", "v(xdut.mid)", "i(vdd_ip)"]
    t = plot["time"]
    mid = plot["xdut.mid"]
    # 1 ns RC step response, with the 1 Mohm pull-up adding about 1.2 mV
    for when in (2e-9, 3e-9, 5e-9):
        expected = 1.0 - np.exp(-(when - 1.0005e-9) / 1e-9)
        assert np.interp(when, t, mid) == pytest.approx(expected, abs=5e-3)
    assert np.all(plot["vdd_ip#branch"] < 0)
    assert plot["i(vdd_ip)"][0] == pytest.approx(-1.2e-6, rel=1e-3)
    assert plot["v(in)"] is plot["in"]


def test_ascii_matches_binary(rc_run):
    binary, ascii = raw.read(rc_run / "rc_bin.raw"), raw.read(rc_run / "rc_ascii.raw")
    for name in binary.names:
        assert np.allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-18)


def test_ngspice_ac_complex(rc_run):
    plot = raw.read(rc_run / "rc_ac.raw", "ac")
    assert plot.complex
    assert plot.scale[-1] == pytest.approx(159.154943e6)
    pole = plot["v(xdut.mid)"][-1]
    assert abs(pole) == pytest.approx(1 / np.sqrt(2), rel=2e-3)
    assert np.angle(pole, deg=True) == pytest.approx(-45, abs=0.2)


@pytest.mark.parametrize("binary", [True, False])
def test_synthetic_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "s.raw", {"time": t, "v(a)": t * 2, "i(vsup)": -t}, binary=binary)
    plot = raw.read(path)
    assert np.allclose(plot["a"], t * 2, rtol=1e-14, atol=0)
    assert np.allclose(plot["vsup#branch"], -t, rtol=1e-14, atol=0)


def test_synthetic_complex(tmp_path):
    f = np.array([1e6, 1e7])
    path = write_raw(tmp_path / "c.raw", {"frequency": f, "v(x)": np.array([1 + 2j, 3 - 4j])}, plotname="AC Analysis")
    plot = raw.read(path)
    assert np.array_equal(plot["x"], [1 + 2j, 3 - 4j])
    assert np.array_equal(plot.scale, f)


def test_missing_file(tmp_path):
    with pytest.raises(MeteorError, match="not found"):
        raw.read(tmp_path / "none.raw")


def test_missing_vector(tmp_path):
    path = write_raw(tmp_path / "s.raw", {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]})
    with pytest.raises(MeteorError, match="no vector 'out_p'"):
        raw.read(path)["out_p"]


@pytest.mark.parametrize("binary", [True, False])
def test_truncated(tmp_path, binary):
    t = np.linspace(0, 1e-9, 50)
    path = write_raw(tmp_path / "s.raw", {"time": t, "v(a)": t}, binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(MeteorError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("change", [
    ("No. Points: 4", "No. Points: four"),
    ("No. Points: 4\n", ""),
    ("\t1\tv(a)\tvoltage\n", ""),
    ("Variables:\n", "Variable list\n"),
    ("Binary:\n", "Data:\n"),
    ("Flags: real", "Flags: unpadded real"),
])
def test_garbled_header(tmp_path, change):
    path = write_raw(tmp_path / "s.raw", {"time": np.arange(4.0), "v(a)": np.arange(4.0)})
    text = path.read_bytes()
    assert change[0].encode() in text
    path.write_bytes(text.replace(change[0].encode(), change[1].encode(), 1))
    with pytest.raises(MeteorError):
        raw.read(path)


def test_garbled_ascii_value(tmp_path):
    path = write_raw(tmp_path / "s.raw", {"time": np.arange(3.0), "v(a)": np.arange(3.0)}, binary=False)
    path.write_text(path.read_text().replace("2.000000000000000e+00", "2.0x", 1))
    with pytest.raises(MeteorError, match="garbled"):
        raw.read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeteorError):
        raw.read(path)
