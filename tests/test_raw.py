import shutil
import subprocess

import numpy as np
import pytest

from cases import synthetic
from measure.raw import RawError, read_raw

RC_DECK = """rc step for the raw reader
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.tran 0.01n 5n
.control
run
let vin = v(in)
let vout = v(out)
let idd = -i(vin)
write rc_binary.raw vin vout idd
set filetype=ascii
write rc_ascii.raw vin vout idd
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    return read_raw(folder / "rc_binary.raw"), read_raw(folder / "rc_ascii.raw")


def test_ngspice_binary_and_ascii(ngspice_records):
    for record in ngspice_records:
        assert record.names == ["time", "vin", "vout", "idd"]
        time = record["time"]
        assert time[-1] == pytest.approx(5e-9)

        # ramp of 1 ns into tau = 1 ns: vout = 1 - (e - 1) exp(-t/tau) after the ramp
        assert np.interp(5e-9, time, record["vout"]) == pytest.approx(1 - (np.e - 1) * np.exp(-5), abs=1e-3)
        assert record["vin"][-1] == pytest.approx(1.0)
        current = (record["vin"] - record["vout"]) / 1e3
        assert np.allclose(record["idd"], current, atol=1e-9)
        assert record["idd"][-1] > 0

    binary, ascii_record = ngspice_records
    for name in binary.names:
        assert np.allclose(binary[name], ascii_record[name], rtol=1e-12, atol=1e-20)


@pytest.fixture
def small_waves():
    time = np.linspace(0, 10, 11)
    return {"time": time, "clk": time / 10, "out": 1 - time / 10, "q": time * 0, "idd": time * 1e-3}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, small_waves, binary):
    record = read_raw(synthetic.write_raw(tmp_path / "r.raw", small_waves, binary))
    assert record.names == ["time", "clk", "out", "q", "idd"]
    assert np.allclose(record["time"], small_waves["time"] * 1e-9)
    assert np.allclose(record["out"], small_waves["out"])


@pytest.mark.parametrize("binary", [True, False])
def test_truncated(tmp_path, small_waves, binary):
    path = synthetic.write_raw(tmp_path / "r.raw", small_waves, binary)
    data = path.read_bytes()
    path.write_bytes(data[:-40])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 11", b"No. Points: eleven"),
    (b"Title:", b"Tilte:"),
    (b"Variables:\n", b"Vars:\n"),
    (b"\t2\tv(out)", b"\t7\tv(out)"),
    (b"Flags: real", b"Flags: complex"),
    (b"Binary:", b"Binery:"),
])
def test_garbled_header(tmp_path, small_waves, old, new):
    path = synthetic.write_raw(tmp_path / "r.raw", small_waves)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_data_beyond_the_promised_points(tmp_path, small_waves, binary):
    path = synthetic.write_raw(tmp_path / "r.raw", small_waves, binary)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 11", b"No. Points: 10"))
    with pytest.raises(RawError, match="beyond"):
        read_raw(path)


def test_more_points_promised(tmp_path, small_waves):
    path = synthetic.write_raw(tmp_path / "r.raw", small_waves)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 11", b"No. Points: 12"))
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_missing_file_and_vector(tmp_path, small_waves):
    with pytest.raises(RawError, match="no such"):
        read_raw(tmp_path / "absent.raw")
    record = read_raw(synthetic.write_raw(tmp_path / "r.raw", small_waves))
    with pytest.raises(RawError, match="az1"):
        record.require("clk", "az1")
    with pytest.raises(RawError, match="y2s"):
        record["y2s"]


def test_colliding_names(tmp_path, small_waves):
    path = synthetic.write_raw(tmp_path / "r.raw", small_waves)
    path.write_bytes(path.read_bytes().replace(b"\tv(q)\t", b"\tout\t"))
    with pytest.raises(RawError, match="collide"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_nan_and_time_order(tmp_path, small_waves, binary):
    waves = dict(small_waves, out=small_waves["out"].copy())
    waves["out"][4] = np.nan
    with pytest.raises(RawError, match="NaN"):
        read_raw(synthetic.write_raw(tmp_path / "nan.raw", waves, binary))

    waves = dict(small_waves, time=small_waves["time"].copy())
    waves["time"][[3, 4]] = waves["time"][[4, 3]]
    with pytest.raises(RawError, match="monotonic"):
        read_raw(synthetic.write_raw(tmp_path / "order.raw", waves, binary))
