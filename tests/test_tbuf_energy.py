import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from iglatchslice import waveform

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sizing  # noqa: E402
from corners import kit_models  # noqa: E402


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / ("%s.py" % name))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


energy = bench("tbuf_energy")
tbuf = bench("tbuf_sizing")

OURS = ROOT / "build/extracted/igls_tbuf_1.spice"
KIT = ROOT / "build/extracted/sky130_fd_sc_hd__ebufn_1.spice"
BUFFER = """* two inverters
.subckt buf A VGND VNB VPB VPWR Z
X0 VPWR A a_b VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.5 as=0.26 ps=2.5 w=1 l=0.15
X1 VGND A a_b VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.17 ps=1.8 w=0.65 l=0.15
X2 Z a_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 Z a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A a_b 1.1e-16
Cw1 Z VGND 0.3f
.ends buf
"""


# NETLIST

def test_an_extracted_netlist_is_read():
    pins, devices, capacitors = energy.parse(BUFFER, "buf")
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Z"]
    assert [(device.name, device.drain, device.gate, device.source) for device in devices][:2] == [
        ("X0", "VPWR", "A", "a_b"), ("X1", "VGND", "A", "a_b")]
    assert devices[0].parameters["ad"] == "0.2" and devices[0].is_pfet and not devices[1].is_pfet
    assert capacitors == [("Cw0", "A", "a_b", pytest.approx(1.1e-16)), ("Cw1", "Z", "VGND", pytest.approx(3e-16))]


@pytest.mark.parametrize("text, message", [
    (BUFFER.replace("Cw1 Z VGND 0.3f", "R0 Z VGND 10"), "can't read"),
    (BUFFER.replace("l=0.15\nX3", "l0.15\nX3"), "not a parameter"),
    (BUFFER.replace("0.3f", "0.3x"), "capacitance"),
    (BUFFER.replace("subckt buf", "subckt inv"), "no subcircuit buf"),
    ("\n".join(line for line in BUFFER.split("\n") if not line.startswith("X")), "no transistors")])
def test_a_garbled_or_missing_netlist_fails(text, message):
    with pytest.raises(energy.NetlistError, match=message):
        energy.parse(text, "buf")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(energy.NetlistError, match="can't read"):
        energy.read_netlist(tmp_path / "none.spice", "buf")


@pytest.mark.parametrize("path, cell, nets", [
    (OURS, energy.OURS, {"input": "a_b", "enable": "te_b", "stack": "Z"}),
    (KIT, energy.KIT, {"input": "a_27_47", "enable": "a_193_369", "stack": "Z"})])
def test_both_drivers_split_into_three_stages(path, cell, nets):
    _, devices, _ = energy.read_netlist(path, cell)
    found = energy.stages(devices, "A", "Z")
    assert {name: net for name, (net, _) in found.items()} == nets
    assert len(found["stack"][1]) == 4 and len(found["input"][1]) == 2 and len(found["enable"][1]) == 2


def test_a_stage_without_an_enable_or_with_two_outputs_fails():
    _, devices, _ = energy.parse(BUFFER, "buf")
    with pytest.raises(energy.NetlistError, match="no enable stage"):
        energy.stages(devices, "A", "Z")
    joined = BUFFER.replace("X1 VGND A a_b", "X1 other A a_b")
    _, devices, _ = energy.parse(joined, "buf")
    with pytest.raises(energy.NetlistError, match="where one net was expected"):
        energy.stages(devices, "A", "Z")


# VARIANTS

def test_the_swapped_stack_exchanges_the_devices_at_the_rails_and_back():
    netlist = energy.read_netlist(OURS, energy.OURS)
    swapped = energy.swapped_stack(netlist)
    for devices, rails, at_z in ((netlist[1], {"te_b", "TE"}, {"a_b"}), (swapped[1], {"a_b"}, {"te_b", "TE"})):
        stack = energy.stages(devices, "A", "Z")["stack"][1]
        assert {device.gate for device in stack if {device.drain, device.source} & energy.RAILS} == rails
        assert {device.gate for device in stack if "Z" in device.channel} == at_z
    again = energy.swapped_stack(swapped)
    assert [device.gate for device in again[1]] == [device.gate for device in netlist[1]]


def test_a_stack_of_three_pfets_or_a_missing_model_fails():
    netlist = energy.read_netlist(OURS, energy.OURS)
    pins, devices, capacitors = netlist
    extra = energy.Device("X9", "Z", "a_b", "zp", "VPB", energy.SVT, {"w": "1", "l": "0.15"})
    with pytest.raises(energy.NetlistError, match="3 pfets"):
        energy.swapped_stack((pins, devices + [extra], capacitors))
    with pytest.raises(energy.NetlistError, match="no device of model"):
        energy.with_model(netlist, energy.HVT, energy.SVT)
    changed = energy.with_model(netlist, energy.SVT, energy.HVT)
    assert {device.model for device in changed[1] if device.is_pfet} == {energy.HVT}


# FIGURES

def test_charge_is_the_integral_over_the_window_and_an_empty_window_fails():
    time = np.linspace(0, 1e-9, 101)
    current = np.full_like(time, 2e-6)
    assert energy.charge(time, current, (0.2e-9, 0.6e-9)) == pytest.approx(0.8e-15)
    with pytest.raises(waveform.WaveformError, match="fewer than two"):
        energy.charge(time, current, (0.2e-9, 0.2e-9 + 1e-12))


def synthetic(pull_up, pull_down):
    """Vectors of a two-device stage whose output rises in the first window and falls in
    the second, with given pull-up and pull-down currents."""
    times = energy.timeline()
    time = np.linspace(0, times["end"], 8801)
    output = np.where((time > times["rise_1"][0] + 1e-10) & (time < times["fall_1"][0] + 1e-10), 1.8, 0.0)
    pfet = energy.Device("P", "out", "in", "VPWR", "VPB", energy.SVT, {})
    nfet = energy.Device("N", "out", "in", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", {})
    vectors = {"time": time, "v(t_out)": output,
               "i(vt_t_p_s)": pull_up(time), "i(vt_t_p_d)": -pull_up(time),
               "i(vt_t_n_s)": -pull_down(time), "i(vt_t_n_d)": pull_down(time)}
    return vectors, [pfet, nfet]


def pulse(height, start, width=0.2e-9):
    return lambda time: np.where((time >= start) & (time < start + width), height, 0.0)


@pytest.mark.parametrize("up, down", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_crowbar_is_the_lesser_of_the_overlapping_currents_in_either_order(up, down):
    start = energy.timeline()["rise_1"][0] + 0.2e-9
    vectors, members = synthetic(pulse(up, start), pulse(down, start + 0.1e-9))
    drawn, crowbar, delivered = energy.stage_figures(vectors, "t", members, "out", "v(t_out)", 1, 1.8)
    assert drawn == pytest.approx(1.8 * up * 0.2e-9, rel=0.02)
    assert crowbar == pytest.approx(1.8 * min(up, down) * 0.1e-9, rel=0.05)
    assert delivered == pytest.approx(1.8 * (up - down) * 0.2e-9, rel=0.05)


def test_currents_that_do_not_overlap_make_no_crowbar():
    start = energy.timeline()["rise_1"][0] + 0.2e-9
    vectors, members = synthetic(pulse(2e-6, start), pulse(2e-6, start + 0.5e-9))
    assert energy.stage_figures(vectors, "t", members, "out", "v(t_out)", 1, 1.8)[1] == pytest.approx(0, abs=1e-20)


# SIMULATION

@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    assert sizing.MODELS == kit_models()
    copies = {"ours": (energy.OURS, energy.read_netlist(OURS, energy.OURS), False),
              "kit": (energy.KIT, energy.read_netlist(KIT, energy.KIT), True)}
    return energy.run(tmp_path_factory.mktemp("energy"), "tt_025C_1v80", copies)


def test_stages_and_the_rest_add_up_to_the_supply_energy(landed):
    for row in landed.values():
        for pair in ("pair_1", "pair_2"):
            figures = row[pair]
            staged = sum(figures[name]["drawn_fj"] for name in ("input", "enable", "stack"))
            assert staged + figures["other_fj"] == pytest.approx(figures["e_edge_fj"], abs=0.01)
            stack = figures["stack"]
            assert stack["own_fj"] == pytest.approx(stack["drawn_fj"] - stack["crowbar_fj"] - stack["delivered_fj"])
        assert 40 < row["az_rise_ps"] < 400 and 40 < row["az_fall_ps"] < 400


def test_energy_and_delay_match_the_sizing_deck_on_the_same_netlists(landed, tmp_path):
    values, vectors, cells = tbuf.run_extracted(tmp_path, "tt_025C_1v80", "5f", {"landed": OURS.read_text()},
                                                KIT.read_text())
    rows = tbuf.summarize("tt_025C_1v80", "5f", values, vectors, cells, 1.8)
    for tag, name in (("ours", "landed"), ("kit", "kit")):
        assert landed[tag]["pair_1"]["e_edge_fj"] == pytest.approx(rows[name]["e_edge_fj"], rel=0.02)
        assert landed[tag]["az_rise_ps"] == pytest.approx(rows[name]["az_rise_ps"], abs=2.0)
        assert landed[tag]["az_fall_ps"] == pytest.approx(rows[name]["az_fall_ps"], abs=2.0)


def test_an_output_that_does_not_settle_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(energy, "LOAD", 2e-12)
    copies = {"ours": (energy.OURS, energy.read_netlist(OURS, energy.OURS), False)}
    with pytest.raises(waveform.WaveformError, match="Z is at"):
        energy.run(tmp_path, "tt_025C_1v80", copies)
