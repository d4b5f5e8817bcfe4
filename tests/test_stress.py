import numpy as np
import pytest

from measure import MeasureError, stress
from measure.raw import Record

CELL = """* two-device switch
.subckt skiaz_tg a b on onb vdd vss width=1
xmain a gate b plate sky130_fd_pr__nfet_01v8_lvt L=0.15 W={width} nf=1
xboot top plate sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xlink gate link top top sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends skiaz_tg
"""


def cell(tmp_path, text=CELL):
    path = tmp_path / "skiaz_tg.spice"
    path.write_text(text)
    return path


def record(gate_peak=2.5):
    """A gate pulse to gate_peak with the pin sides and the plate at 0.3 V, the link on the gate."""
    time = np.linspace(0, 10e-9, 101)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.0, 0.0)
    waves = {"time": time, "vdd": np.full_like(time, 1.8)}
    for instance, ports in stress.INSTANCES.items():
        waves[ports["a"]] = np.full_like(time, 0.3)
        waves[ports["on"]] = 1.8 * pulse
        waves[ports["onb"]] = 1.8 - 1.8 * pulse
        waves["%s.gate" % instance] = 0.3 + (gate_peak - 0.3) * pulse
        waves["%s.plate" % instance] = np.full_like(time, 0.3)
        waves["%s.top" % instance] = np.full_like(time, 1.8)
        waves["%s.link" % instance] = waves["%s.gate" % instance].copy()
    waves["f"] = np.full_like(time, 0.3)
    return Record("switch_stress.raw", waves)


def test_devices_of_the_cell(tmp_path):
    ports, table = stress.devices(cell(tmp_path), "skiaz_tg")
    assert ports == ["a", "b", "on", "onb", "vdd", "vss"]
    assert table == [("xmain", "sky130_fd_pr__nfet_01v8_lvt", "a", "gate", "b", "plate"),
                     ("xlink", "sky130_fd_pr__pfet_01v8", "gate", "link", "top", "top")]


def test_known_gate_source_voltage(tmp_path):
    worst = stress.stress_figures(record(gate_peak=2.5), cell(tmp_path))
    # xmain: gate 2.5 V against a and b at 0.3 V; xlink: gate and drain 0.7 V over the top plate
    assert worst["channel"][0] == pytest.approx(2.2)
    assert worst["channel"][1] in ("xin.xmain gs", "xin.xmain gd")
    assert worst["gate_body"] == (pytest.approx(2.2), "xin.xmain gb")
    # xlink's drain (the gate, 0.3 V between pulses) against its body (the top plate at 1.8 V)
    assert worst["junction"] == (pytest.approx(1.5), "xin.xlink db")


@pytest.mark.parametrize("instance", ["xin", "xref"])
def test_worst_device_in_either_instance(tmp_path, instance):
    waves = record(gate_peak=1.0)
    waves.vectors["%s.link" % instance] = np.full_like(waves["time"], -1.0)
    worst = stress.stress_figures(waves, cell(tmp_path))
    # link gate at -1.0 V against its source, the top plate at 1.8 V
    assert worst["channel"] == (pytest.approx(2.8), "%s.xlink gs" % instance)


def test_either_sign_counts(tmp_path):
    high = stress.stress_figures(record(gate_peak=2.0), cell(tmp_path))
    low = stress.stress_figures(record(gate_peak=-1.4), cell(tmp_path))
    assert high["channel"] == (pytest.approx(1.7), "xin.xmain gs")
    # the link gate 1.4 V below ground against the top plate at 1.8 V
    assert low["channel"] == (pytest.approx(3.2), "xin.xlink gs")


def test_missing_vector_fails(tmp_path):
    waves = record()
    del waves.vectors["xref.top"]
    with pytest.raises(MeasureError, match="xref.top"):
        stress.stress_figures(waves, cell(tmp_path))


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        stress.stress_figures(record(), tmp_path / "none.spice")
    with pytest.raises(MeasureError, match="no subcircuit"):
        stress.stress_figures(record(), cell(tmp_path, CELL.replace("skiaz_tg", "nokit_tg")))
    with pytest.raises(MeasureError, match="unexpected line"):
        stress.stress_figures(record(), cell(tmp_path, CELL.replace("xlink", "mlink")))
    with pytest.raises(MeasureError, match="four nodes"):
        stress.stress_figures(record(), cell(tmp_path, CELL.replace("gate link top top", "gate link top")))
