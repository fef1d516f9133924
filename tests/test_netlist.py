import re
import shutil
from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.intent import parse_intent
from iglatchslice.netlist import parse_cdl, read_cdl
from iglatchslice.template import load_template

ROOT = Path(__file__).resolve().parents[1]
INVERTER = """\
.SUBCKT inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS inv
"""


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "spec/template.toml")


def test_inverter_reads(template):
    circuit = parse_cdl(INVERTER, template, expect="inv")
    assert circuit.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert circuit.signal_ports() == ["A", "Y"]
    assert circuit.directions["Y"] == "output"
    assert [(d.kind, d.width, d.length) for d in circuit.devices] == [("nfet", 84, 30),
                                                                      ("pfet", 200, 30)]


def test_continuation_and_units(template):
    text = INVERTER.replace("W=1.0 L=0.15", "W=1000n\n+ L=0.15u")
    assert parse_cdl(text, template).device("MP").width == 200


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"), "not one of the template"),
    (("W=0.42 L=0.15", "W=0.42 L=0.18"), "allows only 0.150"),
    (("W=0.42 L=0.15", "W=0.415 L=0.15"), "under the template"),
    (("W=0.42 L=0.15", "W=0.4225 L=0.15"), "off the 0.005 um grid"),
    (("W=0.42 L=0.15", "W=0.42 L=0.15 nf=2"), "fingers go in the layout intent"),
    (("W=0.42 L=0.15", "W=0.42"), "W and L are required"),
    (("W=0.42 L=0.15", "W=abc L=0.15"), "is not a size"),
    (("MN Y A VGND VNB", "MN Y A VGND"), "W=0.42 is not one of the template"),
    (("L=0.15\nMP", "L=0.15 0.2\nMP"), "is not key=value"),
    (("VGND VNB sky130_fd_pr__nfet_01v8", "VGND VPB sky130_fd_pr__nfet_01v8"), "body of an nfet"),
    ((".ENDS inv\n", ""), "has no .ENDS"),
    (("*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O\n", ""), "no direction"),
    (("VPB VPWR Y\n*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B", "VPB Y\n*.PININFO A:I VGND:B VNB:B VPB:B"),
     "has no VPWR port"),
    (("MN Y A", "RN Y A"), "only MOS devices"),
])
def test_bad_devices_fail(template, change, message):
    old, new = change
    assert old in INVERTER
    with pytest.raises(GeneratorError, match=message):
        parse_cdl(INVERTER.replace(old, new), template)


def test_subcircuit_call_of_a_template_model_reads_as_that_device(template):
    # The name stays as written, X and all, because the layout intent names
    # devices exactly as the CDL does.
    text = INVERTER.replace("MP Y A VPWR", "XMP0 Y A VPWR")
    circuit = parse_cdl(text, template)
    device = circuit.device("XMP0")
    assert (device.kind, device.drain, device.gate, device.source, device.body) == \
        ("pfet", "Y", "A", "VPWR", "VPB")
    assert (device.width, device.length) == (200, 30)
    intent = parse_intent({"cell": "inv", "fingers": {"XMP0": 2}}, circuit)
    assert intent.fingers == {"MN": 1, "XMP0": 2}
    with pytest.raises(GeneratorError, match="fingers for MP0"):
        parse_intent({"cell": "inv", "fingers": {"MP0": 2}}, circuit)


@pytest.mark.parametrize("line, message", [
    ("XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.15",
     "only MOS devices are allowed, not 'XMP0', which calls sky130_fd_pr__pfet_01v8_lvt"),
    ("XI0 A Y inv_core", "only MOS devices are allowed, not 'XI0', which calls inv_core"),
    ("XMP0 W=1.0 L=0.15", "only MOS devices are allowed, not 'XMP0', which calls nothing"),
    ("XMP0 Y A VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15",
     "needs drain gate source body model, XMP0 has 3 nodes"),
    ("XMP0 Y A VPWR VPB VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15",
     "needs drain gate source body model, XMP0 has 5 nodes"),
    ("XMP0 Y A VPWR VPB W=1.0 sky130_fd_pr__pfet_01v8 L=0.15", "follows a key=value"),
    ("XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 mult=1", "parameters mult"),
])
def test_bad_subcircuit_calls_fail(template, line, message):
    old = "MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15"
    assert old in INVERTER
    with pytest.raises(GeneratorError, match="CDL line 4: .*" + re.escape(message)):
        parse_cdl(INVERTER.replace(old, line), template)


def test_empty_and_doubled_text_fails(template):
    with pytest.raises(GeneratorError, match="holds no .SUBCKT"):
        parse_cdl("* nothing here\n", template)
    with pytest.raises(GeneratorError, match="second .SUBCKT"):
        parse_cdl(INVERTER.replace(".ENDS inv\n", "") + INVERTER, template)


def test_wrong_cell_name_fails(template):
    with pytest.raises(GeneratorError, match="expected igls_clkinv_2"):
        parse_cdl(INVERTER, template, expect="igls_clkinv_2")


def test_missing_file_names_the_cell(template, tmp_path):
    with pytest.raises(GeneratorError, match="igls_clkinv_2.*cannot read"):
        read_cdl(tmp_path / "igls_clkinv_2.cdl", template, expect="igls_clkinv_2")


def test_committed_schematics_read(template):
    for cell in ("igls_clkinv_2", "igls_clkinv_4"):
        circuit = read_cdl(ROOT / "cells" / cell / ("%s.cdl" % cell), template, expect=cell)
        assert {d.kind for d in circuit.devices} == {"nfet", "pfet"}


def test_unknown_kit_fails(tmp_path):
    text = (ROOT / "spec/template.toml").read_text().replace('kit = "sky130A"', 'kit = "nokit"')
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(GeneratorError, match="'nokit' is not installed"):
        load_template(path)


@pytest.mark.parametrize("old, new, message", [
    ("height = 2.72 ", "height = 2.73 ", "not a whole multiple"),
    ("height = 2.72 ", "height = 2.7225 ", "off the 0.005 um grid"),
    ("[rows", "[row", "no \\[rows\\] section"),   # [rows] and [rows.pads]
    ("polycont = [1.075, 1.245]", "polycont = [1.245, 1.075]", "is empty"),
    ('length = 0.15', 'length = "0.15"', "is not a number"),
])
def test_bad_template_fails(tmp_path, old, new, message):
    text = (ROOT / "spec/template.toml").read_text()
    assert old in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(GeneratorError, match=message):
        template = load_template(path)
        template.span("rows", "polycont")


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("kit = [\n")
    with pytest.raises(GeneratorError, match="not valid TOML"):
        load_template(path)
    with pytest.raises(GeneratorError, match="cannot read template"):
        load_template(tmp_path / "missing.toml")


# PIN STRAPS IN THE INTENT
def test_intent_takes_a_strap_name():
    circuit = parse_cdl(INVERTER, load_template(ROOT / "spec/template.toml"))
    intent = parse_intent({"cell": "inv", "pins": {"A": {"strap": "WD"}}}, circuit)
    assert intent.pins == {"A": {"strap": "WD"}}


@pytest.mark.parametrize("pins, message", [
    ({"A": {"strap": 3}}, "pin A strap must be a track name"),
    ({"A": {"track": "WD"}}, "pin A takes only layer, strap"),
    ({"VPWR": {"strap": "WD"}}, "pin VPWR is not a signal port"),
])
def test_bad_strap_entries_fail(pins, message):
    circuit = parse_cdl(INVERTER, load_template(ROOT / "spec/template.toml"))
    with pytest.raises(GeneratorError, match=message):
        parse_intent({"cell": "inv", "pins": pins}, circuit)


@pytest.mark.parametrize("apart, message", [
    ([["A", "Y"]], None),
    ([["A", "A"]], "is not a pair of two nets"),
    ([["A"]], "is not a pair of two nets"),
    ([["A", "NOKIT_NET"]], "apart names NOKIT_NET"),
    ("A Y", "apart must be a list"),
])
def test_apart_pairs(apart, message):
    circuit = parse_cdl(INVERTER, load_template(ROOT / "spec/template.toml"))
    if message is None:
        assert parse_intent({"cell": "inv", "apart": apart}, circuit).apart == [("A", "Y")]
        return
    with pytest.raises(GeneratorError, match=message):
        parse_intent({"cell": "inv", "apart": apart}, circuit)


def test_family_ratios_match_the_schematics(template):
    for family, entry in template.data["families"].items():
        for cell, ratio in entry["pn_ratio"].items():
            circuit = read_cdl(ROOT / "cells" / cell / ("%s.cdl" % cell), template, expect=cell)
            widths = {"pfet": 0, "nfet": 0}
            for device in circuit.devices:
                widths[device.kind] += device.width
            assert round(widths["pfet"] / widths["nfet"], 2) == ratio, (family, cell)
