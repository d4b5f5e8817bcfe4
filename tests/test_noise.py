import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, noise

ROOT = Path(__file__).resolve().parents[1]


def write_noise(tmp_path, values, binary=True):
    waves = {name: np.array([value]) for name, value in values.items()}
    synthetic.write_raw(tmp_path / "noise.raw", dict(waves, time=np.array([0.0])), binary)
    return tmp_path


def test_known_sum():
    # 100 uV through k1 = 0.5 is 200 uV at the input; 15 mV at the output over a gain of 100 is 150 uV
    assert noise.input_noise_v(100e-6, 0.5, 15e-3, 100.0) == pytest.approx(250e-6, rel=1e-12)
    assert noise.input_noise_v(150e-6, 1.0, 40e-3, 200.0) == pytest.approx(250e-6, rel=1e-12)


@pytest.mark.parametrize("k1", [0.0, -0.5, 1.5])
def test_impossible_coupling_is_refused(k1):
    with pytest.raises(MeasureError, match="k1"):
        noise.input_noise_v(100e-6, k1, 15e-3, 100.0)


def test_zero_noise_or_gain_is_refused():
    with pytest.raises(MeasureError, match="positive"):
        noise.input_noise_v(0.0, 0.5, 15e-3, 100.0)
    with pytest.raises(MeasureError, match="gain"):
        noise.input_noise_v(100e-6, 0.5, 15e-3, 0.0)


@pytest.mark.parametrize("binary", [True, False])
def test_figures_from_a_record(tmp_path, binary):
    run = write_noise(tmp_path, {"sampled_v": 100e-6, "k1": 0.5, "gain": 100.0, "compare_out_v": 15e-3}, binary)
    figures = noise.noise_figures(run)
    assert figures["noise_uv"] == pytest.approx(250.0, rel=1e-9)
    assert figures["sampled_uv"] == pytest.approx(200.0, rel=1e-9)
    assert figures["compare_uv"] == pytest.approx(150.0, rel=1e-9)


def test_missing_vector_fails(tmp_path):
    run = write_noise(tmp_path, {"sampled_v": 100e-6, "gain": 100.0, "compare_out_v": 15e-3})
    with pytest.raises(MeasureError, match="k1"):
        noise.noise_figures(run)


def test_post_prints_and_fails(tmp_path):
    run = write_noise(tmp_path, {"sampled_v": 100e-6, "k1": 0.5, "gain": 100.0, "compare_out_v": 15e-3})
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "0.9", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "measure.post", "noise"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "noise_uv = 250.0000" in result.stdout.splitlines()
    (run / "noise.raw").write_bytes((run / "noise.raw").read_bytes()[:-4])
    result = subprocess.run([sys.executable, "-m", "measure.post", "noise"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "truncated" in result.stderr
    assert "noise_uv" not in result.stdout


def test_real_ngspice_ktc(tmp_path):
    # an RC low-pass integrates to sqrt(kT/C) at its output, the quantity the noise bench samples
    deck = tmp_path / "ktc.sp"
    deck.write_text("""ktc check
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
noise v(out) v1 dec 10 1k 100g
let total = onoise_total
set total_value = "$&total"
setplot new
let sampled_v = $total_value
let k1 = 0.5
let gain = 100
let compare_out_v = 1e-6
write noise.raw sampled_v k1 gain compare_out_v
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    figures = noise.noise_figures(tmp_path)
    ktc = np.sqrt(1.380649e-23 * 300.15 / 1e-12)
    assert figures["sampled_uv"] == pytest.approx(1e6 * ktc / 0.5, rel=0.01)
