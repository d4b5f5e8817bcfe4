import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wiring  # noqa: E402

DEVICES = """\
X0 fs in inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 fr in vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 a1s y1s a2s a1r y1r a2r sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xs_xin_gate xs_xin_plate xr_xin_gate xr_xin_plate sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 xs_xref_gate xr_xref_gate vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def netlist(tmp_path, near_s=0.4, near_r=0.9, extra="", devices=DEVICES):
    caps = [
        ("xs_xin_gate", "vss", 10.0), ("xs_xin_gate", "xs_xin_plate", 2.0), ("xs_xin_plate", "inp", 3.0),
        ("xr_xin_gate", "vss", 20.0), ("xr_xin_plate", "vdd", 1.0),
        ("fs", "in", 0.5), ("fr", "in", 0.2),
        ("fs", "xs_xin_plate", near_s), ("fr", "xr_xin_plate", near_r), ("fs", "xs_xref_gate", 0.1),
        ("fs", "a1s", 30.0), ("a1s", "vss", 5.0), ("y1s", "a1s", 1.5), ("y1s", "a2s", 40.0),
        ("y1s", "y1r", 2.5), ("y1s", "vss", 12.0), ("y2s", "y2r", 1.0),
    ]
    lines = ["* skiaz_core, extracted by Magic",
             ".subckt skiaz_core inp vref y2s y2r in inb ref refb az1 az1b az2 az2b eq1 eq2 en enb vdd vss",
             devices.rstrip()]
    lines += ["Cw%d %s %s %ge-15" % (i, a, b, c) for i, (a, b, c) in enumerate(caps)]
    lines += [extra, ".ends skiaz_core", ""]
    path = tmp_path / "skiaz_core.spice"
    path.write_text("\n".join(lines))
    return path


def rows(path):
    return {name: value for name, value, _ in wiring.figures(wiring.Wiring(*wiring.read(path)))}


def test_known_sums(tmp_path):
    figures = rows(netlist(tmp_path))
    assert figures["in switch, signal half, inner nodes"] == pytest.approx(15.4)
    assert figures["in switch, reference half, inner nodes"] == pytest.approx(21.9)
    assert figures["into fs from switching nets"] == pytest.approx(1.0)
    assert figures["into fr from switching nets"] == pytest.approx(1.1)
    assert figures["a1s, own coupling capacitor left out"] == pytest.approx(6.5)
    assert figures["y1s, own coupling capacitor left out"] == pytest.approx(16.0)
    assert figures["y1r, own coupling capacitor left out"] == pytest.approx(2.5)
    assert figures["y2s, own coupling capacitor left out"] == pytest.approx(1.0)
    assert figures["a2r, own coupling capacitor left out"] == 0.0
    assert figures["y1s to a1s"] == pytest.approx(1.5)
    assert figures["y2s to a2s"] == 0.0
    assert figures["y1s to y1r"] == pytest.approx(2.5)


def test_worst_imbalance_in_both_orders(tmp_path):
    figures = rows(netlist(tmp_path, near_s=0.4, near_r=0.9))
    assert figures["plate coupling imbalance, worst (xr_xin_plate into fr)"] == pytest.approx(0.5)
    figures = rows(netlist(tmp_path, near_s=1.2, near_r=0.9))
    assert figures["plate coupling imbalance, worst (in into fs)"] == pytest.approx(0.3)
    figures = rows(netlist(tmp_path, near_s=1.6, near_r=0.9))
    assert figures["plate coupling imbalance, worst (xs_xin_plate into fs)"] == pytest.approx(0.7)


def test_table_marks_figures_over_budget(tmp_path):
    text = wiring.table(wiring.figures(wiring.Wiring(*wiring.read(netlist(tmp_path)))))
    assert [line.endswith("over") for line in text.splitlines() if line.startswith("y1s to y1r")] == [True]
    assert [line.endswith("over") for line in text.splitlines() if line.startswith("y1s to a1s")] == [False]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no extracted netlist"):
        wiring.read(tmp_path / "absent.spice")


def test_missing_net_fails(tmp_path):
    path = netlist(tmp_path, devices=DEVICES.replace("a2r", "a2x"))
    with pytest.raises(ValueError, match="net a2r"):
        rows(path)


def test_missing_mirror_fails(tmp_path):
    path = netlist(tmp_path, devices=DEVICES.replace("xr_xref_gate", "xr_xref_boot"))
    with pytest.raises(ValueError, match="xr_xref_gate"):
        rows(path)


@pytest.mark.parametrize("line", ["Cw99 fs in 0.1fF", "Cw99 fs 1e-15", "+ 1e-15"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(ValueError, match="garbled|continuation"):
        wiring.read(netlist(tmp_path, extra=line))


def test_latest_run_and_no_run(tmp_path):
    with pytest.raises(ValueError, match="no sign-off run"):
        wiring.latest(tmp_path)
    for name, stamp in (("old", 1000), ("new", 2000)):
        folder = tmp_path / name / "netlists"
        folder.mkdir(parents=True)
        netlist(folder)
        os.utime(folder / "skiaz_core.spice", (stamp, stamp))
    assert wiring.latest(tmp_path) == tmp_path / "new" / "netlists" / "skiaz_core.spice"


def test_command_fails_on_a_missing_file(tmp_path):
    script = Path(wiring.__file__)
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr
