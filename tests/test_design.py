"""Design files"""

import copy
import importlib.util
import json
import re
from pathlib import Path

import pytest

from argrectsizer import design
from argrectsizer.corners import pdk_root
from argrectsizer.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "designs"
LONG_NAMES = {short: long for long, short in design.VARIANTS.items()}

# field path that the refusal of each bad design file starts with
REFUSALS = {
    "nan_width": "devices[0].w_um: ",
    "infinite_cap": "capacitors[1].l_um: ",
    "negative_infinite_length": "devices[2].l_um: ",
    "nan_tie_diode": "design.tie_diode_um: ",
    "bool_stages": "design.stages: ",
    "fingers_not_whole": "devices[1].fingers: ",
    "width_as_text": "devices[5].w_um: ",
    "design_not_an_object": "design: ",
    "duplicate_device": "devices[3].name: ",
    "renamed_device": "devices[4].name: ",
    "device_stage_out_of_range": "devices[9].stage: ",
    "missing_device": "devices: m2_5 missing",
    "device_not_an_object": "devices[0]: ",
    "devices_not_a_list": "devices: ",
    "devices_as_object": "devices: ",
    "capacitors_not_a_list": "capacitors: ",
    "cap_stage_out_of_range": "capacitors[9].stage: ",
    "cc_on_other_stage": "capacitors[2].top: 'a3' must be a2",
    "cs_plates_swapped": "capacitors[1].top: 'VSS' must be v1",
    "small_capacitor": "capacitors[0].w_um: ",
    "drain_on_other_node": "devices[4].drain: 'v1' must be v2",
    "wrong_outer": "devices[1].outer: ",
    "misspelt_key": "design.note: ",
    "misspelt_device_key": "devices[5].finger: ",
    "misspelt_capacitor_key": "capacitors[3].width_um: ",
    "unknown_variant": "design.variant: ",
    "negative_load": "request.load: ",
    "request_missing": "request: missing",
    "request_not_an_object": "request: ",
    "request_unknown_field": "request.vin: ",
    "request_variant_mismatch": "request.variant: ",
    "request_stage_mismatch": "request.stages: ",
    "notes_not_text": "design.notes: ",
    "tool_version_not_text": "design.tool_version: ",
    "name_with_space": "design.name: ",
    "name_with_dotdot": "design.name: ",
    "name_with_dash": "design.name: ",
    "name_with_leading_digit": "design.name: ",
    "odd_fingers": "devices[0].fingers: ",
    "zero_fingers": "devices[2].fingers: ",
    "trad_body_on_drain": "devices[m1_2].body: 'v1' must be VSS",
    "gb_body_on_source": "devices[m2_3].body: 'v3' must be a3",
    "trad_tie_source": "devices[m2_2].tie: the trad variant",
    "gb_tie_body_on_gate": "devices[m2_3].tie: source needs the body on the source v3, got 'a3'",
    "gb_tie_drain": "devices[m1_2].tie: must be source, got 'drain'",
    "trad_with_tie_diode": "design.tie_diode_um: ",
    "small_tie_diode": "design.tie_diode_um: ",
    "finger_past_bin": "devices[0].w_um: ",
    "length_past_bin": "devices[1].l_um: ",
    "short_length": "devices[3].l_um: ",
    "narrow_finger": "devices[6].w_um: ",
    "stacked_as_text": "capacitors[0].stacked: expected true or false, got 'true'",
    "stacked_as_number": "capacitors[3].stacked: expected true or false, got 1",
    "stacked_null": "capacitors[7].stacked: expected true or false, got null",
    "stacked_narrow": "capacitors[4].w_um: 1.75 um is below 1.8 um",
}


def request(variant, stages="auto"):
    return {"load": "400k", "vout": 1.2, "freq": "900meg", "variant": LONG_NAMES[variant], "stages": stages}


def make(variant="gb", stages=6, stacked=None):
    return design.build(f"rect_{variant}", variant, stages, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15},
                        {"m1": 8, "m2": 8}, (23.0, 60.0), (23.0, 60.0), request(variant), stacked=stacked)


def record_of(variant="gb"):
    return copy.deepcopy(design.to_dict(make(variant)))


def write_record(tmp_path, change, variant="gb"):
    record = record_of(variant)
    change(record)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    return path


def refused(tmp_path, change, pattern, variant="gb"):
    with pytest.raises(DesignError, match=pattern) as caught:
        design.load(write_record(tmp_path, change, variant))
    assert "\n" not in str(caught.value)


def judged(tmp_path, change, accepted, read, value, pattern):
    """An accepted change loads with the value it set; any other is refused in one line that matches."""
    if accepted:
        assert read(design.load(write_record(tmp_path, change))) == value
    else:
        refused(tmp_path, change, pattern)


# bad design files

@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_case_refused(case):
    with pytest.raises(DesignError) as caught:
        design.load(CASES / f"{case}.json")
    message = str(caught.value)
    print(f"{case}: {message}")
    assert message.startswith(REFUSALS[case])
    assert "\n" not in message


def test_case_folder_holds_exactly_the_cases():
    assert sorted(path.name for path in CASES.iterdir()) == sorted(f"{case}.json" for case in REFUSALS)


def test_case_files_are_generated():
    spec = importlib.util.spec_from_file_location("make_designs", ROOT / "tests" / "cases" / "make_designs.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    texts = script.cases()
    assert sorted(texts) == sorted(REFUSALS)
    for case, text in texts.items():
        assert (CASES / f"{case}.json").read_text() == text, f"{case}.json is stale, run tests/cases/make_designs.py"
        assert "Generated by tests/cases/make_designs.py" in text


@pytest.mark.parametrize("case, token", [("nan_width", '"w_um": NaN'), ("infinite_cap", '"l_um": Infinity'),
                                         ("negative_infinite_length", '"l_um": -Infinity'),
                                         ("nan_tie_diode", '"tie_diode_um": NaN')])
def test_non_finite_cases_use_bare_tokens(case, token):
    assert token in (CASES / f"{case}.json").read_text()


# reference designs and round trip

@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_reference_design_loads(variant):
    loaded = design.load(ROOT / "designs" / f"rect900_{variant}.json")
    assert (loaded.name, loaded.variant, loaded.stages) == (f"rect900_{variant}", variant, 5)


@pytest.mark.parametrize("variant", ["gb", "trad", "dc"])
@pytest.mark.parametrize("stages", [1, 2, 6])
def test_round_trip(tmp_path, variant, stages):
    original = make(variant, stages)
    design.save(original, tmp_path / "design.json")
    assert design.load(tmp_path / "design.json") == original
    assert design.from_dict(design.to_dict(original)) == original


def test_tie_diode_only_for_isolated_variants():
    assert "tie_diode_um" not in design.to_dict(make("trad"))
    assert design.to_dict(make("gb"))["tie_diode_um"] == design.to_dict(make("dc"))["tie_diode_um"] == 1.0


def test_build_refuses_bad_sizes():
    with pytest.raises(DesignError, match=r"^devices\[0\]\.fingers: 7 is odd"):
        design.build("rect", "gb", 2, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 7, "m2": 8},
                     (23.0, 60.0), (23.0, 60.0), request("gb"))
    with pytest.raises(DesignError, match=r"^request: expected an object, got null"):
        design.build("rect", "gb", 2, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                     (23.0, 60.0), (23.0, 60.0), None)


# model bins of the kit

LVT = "sky130_fd_pr__nfet_01v8_lvt"
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def kit_libraries():
    """Text of the lvt nfet in the combined library and in each per-corner model file, by name."""
    kit = pdk_root() / "sky130A"
    combined = (kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    match = re.search(rf"^\.subckt\s+{LVT}\s(.*?)^\.ends {LVT}\b", combined, re.S | re.M)
    assert match, f"combined library: no subckt {LVT}"
    libraries = {"combined": match[1]}
    for corner in PROCESS_CORNERS:
        libraries[corner] = (kit / "libs.ref" / "sky130_fd_pr" / "spice" / f"{LVT}__{corner}.pm3.spice").read_text()
    return libraries


def bins(text):
    """(wmin, wmax, lmin, lmax) in um of every nmos model card in text."""
    found = []
    cards = re.findall(r"^\.model\s+(\S+)\s+nmos\b(.*?)(?=^\.model\s|^\.ends\b|\Z)", text, re.S | re.M | re.I)
    for name, card in cards:
        parameters = " ".join(line[1:] for line in card.splitlines() if line.startswith("+"))
        bounds = {}
        for key in ("wmin", "wmax", "lmin", "lmax"):
            values = re.findall(rf"\b{key}\s*=\s*([-+0-9.eE]+)", parameters, re.I)
            assert len(values) == 1, f"model {name}: {key} given {len(values)} times"
            bounds[key] = round(float(values[0]) * 1e6, 6)
        found.append((bounds["wmin"], bounds["wmax"], bounds["lmin"], bounds["lmax"]))
    assert found, "no nmos model cards"
    return found


def coverage(found):
    """Width and length ranges that the bins cover, failing on any gap between them."""
    widths = sorted({edge for card in found for edge in card[:2]})
    lengths = sorted({edge for card in found for edge in card[2:]})
    for w_low, w_high in zip(widths, widths[1:]):
        for l_low, l_high in zip(lengths, lengths[1:]):
            w, l = (w_low + w_high) / 2, (l_low + l_high) / 2
            assert any(card[0] <= w < card[1] and card[2] <= l < card[3] for card in found), \
                f"no bin covers W = {w:g} um, L = {l:g} um"
    return widths[0], widths[-1], lengths[0], lengths[-1]


def test_limits_match_kit_bins():
    ranges = {}
    for library, text in kit_libraries().items():
        ranges[library] = coverage(bins(text))
        print(f"{library}: W {ranges[library][0]:g} to {ranges[library][1]:g} um, "
              f"L {ranges[library][2]:g} to {ranges[library][3]:g} um, no gaps")

    # a size must have a bin in every library
    assert max(found[0] for found in ranges.values()) == design.FINGER_W_MIN_UM
    assert min(found[1] for found in ranges.values()) == design.FINGER_W_MAX_UM
    assert max(found[2] for found in ranges.values()) == design.L_MIN_UM
    assert min(found[3] for found in ranges.values()) == design.L_MAX_UM


GOOD_CARD = ".model m.1 nmos\n+ lmin = 1.5e-07 lmax = 1e-06 wmin = 4.2e-07\n+ wmax = 1e-4 level = 54\n"


def test_bins_read_a_card():
    assert bins(GOOD_CARD) == [(0.42, 100.0, 0.15, 1.0)]


@pytest.mark.parametrize("text", ["", "* no models\n", GOOD_CARD.replace("wmax", "wmux"),
                                  GOOD_CARD.replace("lmax = 1e-06", "lmax = 1e-06 lmax = 2e-06")])
def test_bins_refuse_garbled_kit_text(text):
    with pytest.raises(AssertionError):
        bins(text)


@pytest.mark.parametrize("second", [(0.42, 1.0, 1.1, 2.0), (1.1, 5.0, 0.15, 1.0), (1.0, 5.0, 1.0, 2.0)])
def test_coverage_finds_gaps(second):
    # a gap in L, a gap in W, and two corners that neither bin covers
    with pytest.raises(AssertionError, match="no bin covers"):
        coverage([(0.42, 1.0, 0.15, 1.0), second])


def test_coverage_of_adjacent_bins():
    assert coverage([(0.42, 1.0, 0.15, 1.0), (0.42, 1.0, 1.0, 2.0)]) == (0.42, 1.0, 0.15, 2.0)
    assert coverage([(0.42, 1.0, 1.0, 2.0), (0.42, 1.0, 0.15, 1.0)]) == (0.42, 1.0, 0.15, 2.0)


# missing and garbled files

def test_missing_field(tmp_path):
    refused(tmp_path, lambda record: record["devices"][2].pop("l_um"), r"^devices\[2\]\.l_um: missing")


@pytest.mark.parametrize("content", [b'{"name": "rect", ', b"\xff\xfe\x00garbage", b"[" * 100000,
                                     b"1" * 5000])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "design.json"
    path.write_bytes(content)
    with pytest.raises(DesignError, match=r"^design: .* is not JSON"):
        design.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match=r"^design: no file"):
        design.load(tmp_path / "absent.json")


def test_folder_as_file(tmp_path):
    with pytest.raises(DesignError, match=r"^design: can't read"):
        design.load(tmp_path)


# limits

@pytest.mark.parametrize("w_um, accepted", [(3.36, True), (3.32, False), (799.96, True), (800.0, False)])
def test_finger_width_limits(tmp_path, w_um, accepted):
    # 8 fingers: 3.36 um is 0.42 um a finger, 3.32 um is 0.415 um, 799.96 um is 99.995 um, 800 um is 100 um
    change = lambda record: record["devices"][0].update(w_um=w_um)
    judged(tmp_path, change, accepted, lambda loaded: loaded.devices[0].w_um, w_um, r"^devices\[0\]\.w_um: .*(0\.42|100) um")


@pytest.mark.parametrize("l_um, accepted", [(0.15, True), (0.145, False), (20.195, True), (20.2, False)])
def test_length_limits(tmp_path, l_um, accepted):
    change = lambda record: record["devices"][3].update(l_um=l_um)
    judged(tmp_path, change, accepted, lambda loaded: loaded.devices[3].l_um, l_um, r"^devices\[3\]\.l_um: .*(0\.15|20\.2) um")


@pytest.mark.parametrize("fingers, accepted", [(2, True), (8, True), (7, False), (9, False), (0, False), (-2, False)])
def test_finger_count(tmp_path, fingers, accepted):
    change = lambda record: record["devices"][1].update(fingers=fingers, w_um=4.0)
    judged(tmp_path, change, accepted, lambda loaded: loaded.devices[1].fingers, fingers, r"^devices\[1\]\.fingers: ")


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("side, accepted", [(1.0, True), (0.995, False)])
def test_capacitor_side(tmp_path, key, side, accepted):
    change = lambda record: record["capacitors"][4].update({key: side})
    judged(tmp_path, change, accepted, lambda loaded: getattr(loaded.capacitors[4], key), side, rf"^capacitors\[4\]\.{key}: 0\.995 um is below")


@pytest.mark.parametrize("value, accepted", [(0.5, True), (0.495, False), (2.0, True), ("1u", False), (0, False),
                                             (float("nan"), False), (True, False)])
def test_tie_diode_side(tmp_path, value, accepted):
    change = lambda record: record.update(tie_diode_um=value)
    judged(tmp_path, change, accepted, lambda loaded: loaded.tie_diode_um, value, r"^design\.tie_diode_um: ")


@pytest.mark.parametrize("value, accepted", [(20.0, True), (20.005, False), (0.505, True), (0.502, False)])
def test_tie_diode_largest_and_grid(tmp_path, value, accepted):
    change = lambda record: record.update(tie_diode_um=value)
    judged(tmp_path, change, accepted, lambda loaded: loaded.tie_diode_um, value, r"^design\.tie_diode_um: .*(above 20|grid)")


@pytest.mark.parametrize("w_um, accepted", [(3.36, True), (3.4, True), (3.38, False), (3.364, False)])
def test_finger_on_grid(tmp_path, w_um, accepted):
    # 8 fingers: 3.4 um is 0.425 um a finger, 3.38 um is 0.4225 um and 3.364 um 0.4205 um
    change = lambda record: record["devices"][0].update(w_um=w_um)
    judged(tmp_path, change, accepted, lambda loaded: loaded.devices[0].w_um, w_um, r"^devices\[0\]\.w_um: .* off the 0\.005 um grid")


@pytest.mark.parametrize("l_um, accepted", [(0.155, True), (0.152, False), (0.5, True), (0.5001, False)])
def test_length_on_grid(tmp_path, l_um, accepted):
    change = lambda record: record["devices"][3].update(l_um=l_um)
    judged(tmp_path, change, accepted, lambda loaded: loaded.devices[3].l_um, l_um, r"^devices\[3\]\.l_um: .* off the 0\.005 um grid")


@pytest.mark.parametrize("side, accepted", [(1000.0, True), (1000.005, False), (22.685, True), (22.682, False)])
def test_capacitor_largest_side_and_grid(tmp_path, side, accepted):
    change = lambda record: record["capacitors"][2].update(l_um=side)
    judged(tmp_path, change, accepted, lambda loaded: loaded.capacitors[2].l_um, side, r"^capacitors\[2\]\.l_um: .*(above the largest|grid)")


@pytest.mark.parametrize("fingers, accepted", [(200, True), (202, False)])
def test_most_fingers(tmp_path, fingers, accepted):
    change = lambda record: record["devices"][1].update(fingers=fingers, w_um=fingers * 0.5)
    judged(tmp_path, change, accepted, lambda loaded: loaded.devices[1].fingers, fingers, r"^devices\[1\]\.fingers: must be within 2 to 200")


@pytest.mark.parametrize("stages, accepted", [(32, True), (33, False)])
def test_most_stages(stages, accepted):
    request = {"load": "400k", "vout": 1.2, "freq": 900e6, "variant": "gate-bulk", "stages": stages}
    arguments = ("many", "gb", stages, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                 (20.0, 20.0), (20.0, 20.0), request)
    if accepted:
        assert design.build(*arguments).stages == stages
    else:
        with pytest.raises(DesignError, match=r"^design\.stages: must be within 1 to 32"):
            design.build(*arguments)


def test_tie_diode_default(tmp_path):
    path = write_record(tmp_path, lambda record: record.pop("tie_diode_um"))
    assert design.load(path).tie_diode_um == 1.0


def test_trad_refuses_tie_diode(tmp_path):
    refused(tmp_path, lambda record: record.update(tie_diode_um=1.0), r"^design\.tie_diode_um: the trad", "trad")


# stacked capacitors

@pytest.mark.parametrize("value, accepted", [(True, True), (False, True), (1, False), (0, False), ("true", False),
                                             (None, False), ([], False), ({}, False)])
def test_stacked_flag(tmp_path, value, accepted):
    change = lambda record: record["capacitors"][2].update(stacked=value)
    judged(tmp_path, change, accepted, lambda loaded: loaded.capacitors[2].stacked, value,
           r"^capacitors\[2\]\.stacked: expected true or false, got ")


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("side, accepted", [(1.8, True), (1.795, False)])
def test_stacked_side(tmp_path, key, side, accepted):
    change = lambda record: record["capacitors"][5].update({key: side, "stacked": True})
    judged(tmp_path, change, accepted, lambda loaded: getattr(loaded.capacitors[5], key), side,
           rf"^capacitors\[5\]\.{key}: 1\.795 um is below 1\.8 um, the smallest side of a stacked capacitor$")


def test_plain_capacitor_below_the_stacked_side(tmp_path):
    path = write_record(tmp_path, lambda record: record["capacitors"][5].update(w_um=1.0, stacked=False))
    assert design.load(path).capacitors[5].w_um == 1.0


@pytest.mark.parametrize("stacked, expected", [(None, ""), ({"cc": True}, "cc"), ({"cs": True}, "cs"),
                                               ({"cc": True, "cs": True}, "cc cs"), ({"cc": False}, "")])
def test_build_stacks_by_kind(stacked, expected):
    built = make("trad", stacked=stacked)
    assert all(capacitor.stacked == (capacitor.kind in expected.split()) for capacitor in built.capacitors)


def test_build_refuses_unknown_kind():
    with pytest.raises(DesignError, match=r"^stacked: cx is no capacitor kind \(expected cc, cs\)$"):
        make(stacked={"cc": True, "cx": True})


def test_stacked_written_only_where_set():
    built = make("gb", stacked={"cs": True})
    record = design.to_dict(built)
    assert [item.get("stacked") for item in record["capacitors"]] == [None, True] * 6
    assert list(record["capacitors"][1])[-1] == "stacked"
    assert design.from_dict(record) == built


def test_stacked_false_reads_back_as_left_out(tmp_path):
    path = write_record(tmp_path, lambda record: [item.update(stacked=False) for item in record["capacitors"]])
    assert design.to_dict(design.load(path)) == record_of()


@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_stacked_round_trip(tmp_path, variant):
    original = make(variant, stacked={"cc": True, "cs": True})
    design.save(original, tmp_path / "design.json")
    assert design.load(tmp_path / "design.json") == original


# chain and names

def test_unknown_body_net(tmp_path):
    refused(tmp_path, lambda record: record["devices"][1].update(body="VDD"), r"^devices\[m2_1\]\.body: 'VDD'")


@pytest.mark.parametrize("variant, stage, m1, m2", [("gb", 1, "VSS", "a1"), ("gb", 3, "v2", "a3"),
                                                    ("trad", 1, "VSS", "VSS"), ("trad", 3, "VSS", "VSS"),
                                                    ("dc", 1, "VSS", "VSS"), ("dc", 3, "v2", "v2")])
def test_body_nets(variant, stage, m1, m2):
    built = make(variant)
    assert (built.device(f"m1_{stage}").body, built.device(f"m2_{stage}").body) == (m1, m2)
    assert design.body_net(variant, "m1", stage, 6) == m1
    assert design.body_net(variant, "m2", stage, 6) == m2


@pytest.mark.parametrize("variant", ["gb", "dc"])
def test_isolated_body_on_vss_refused(tmp_path, variant):
    refused(tmp_path, lambda record: record["devices"][3].update(body="VSS"),
            rf"^devices\[m2_2\]\.body: 'VSS' must be .* in the {variant} variant", variant)


# body tied to the source

def tie_to_source(record, name):
    device = next(item for item in record["devices"] if item["name"] == name)
    device.update(body=device["source"], tie="source")


@pytest.mark.parametrize("variant", ["gb", "dc"])
@pytest.mark.parametrize("name", ["m1_1", "m2_3", "m2_6"])
def test_tie_to_source_round_trip(tmp_path, variant, name):
    path = write_record(tmp_path, lambda record: tie_to_source(record, name), variant)
    loaded = design.load(path)
    tied = loaded.device(name)
    assert (tied.body, tied.tie) == (tied.source, "source")
    assert all(device.tie is None for device in loaded.devices if device.name != name)

    # save and load again, with the key written for the tied device alone, after outer
    design.save(loaded, tmp_path / "again.json")
    assert design.load(tmp_path / "again.json") == loaded
    record = json.loads((tmp_path / "again.json").read_text())
    assert [list(item)[-1] for item in record["devices"]] == ["tie" if item["name"] == name else "outer"
                                                              for item in record["devices"]]
    assert design.from_dict(record) == loaded


def test_untied_devices_write_no_tie():
    assert all("tie" not in item for item in design.to_dict(make("gb"))["devices"])
    assert all(device.tie is None for device in make("gb").devices)


@pytest.mark.parametrize("value", ["drain", "Source", "", None, True, 1, ["source"], {"net": "source"}], ids=repr)
def test_unknown_tie_refused(tmp_path, value):
    refused(tmp_path, lambda record: record["devices"][3].update(body="v2", tie=value),
            r"^devices\[m2_2\]\.tie: must be source, got ")


def test_tie_on_trad_refused(tmp_path):
    refused(tmp_path, lambda record: tie_to_source(record, "m1_4"),
            r"^devices\[m1_4\]\.tie: the trad variant has every body on VSS .* leave the key out$", "trad")


@pytest.mark.parametrize("variant, body", [("gb", "a2"), ("gb", "VSS"), ("dc", "v1"), ("gb", "v1")])
def test_tie_with_body_off_the_source_refused(tmp_path, variant, body):
    # m2_2 runs from a2 to v2: its gate, VSS, the dc body net and another node are all refused
    refused(tmp_path, lambda record: record["devices"][3].update(body=body, tie="source"),
            rf"^devices\[m2_2\]\.tie: source needs the body on the source v2, got '{body}'$", variant)


@pytest.mark.parametrize("source, target, name", [(0, 2, "cc1"), (2, 0, "cc2")])
def test_duplicate_capacitor_named(tmp_path, source, target, name):
    # the later of the two copies is refused, whichever way the copy was made
    def change(record):
        record["capacitors"][target] = copy.deepcopy(record["capacitors"][source])
    refused(tmp_path, change, rf"^capacitors\[2\]\.name: {name} is given twice \(also capacitors\[0\]\)")


def test_missing_capacitor_named(tmp_path):
    refused(tmp_path, lambda record: record["capacitors"].pop(5), r"^capacitors: cs3 missing, expected 12 capacitors")


def test_unknown_key_lists_expected(tmp_path):
    refused(tmp_path, lambda record: record["capacitors"][0].update(area=5.0),
            r"^capacitors\[0\]\.area: not a capacitor field \(expected name, stage, top, bottom, w_um, l_um, stacked\)$")


@pytest.mark.parametrize("name, accepted", [("rect900_gb", True), ("_r", True), ("R9", True), ("9r", False),
                                            ("rect.gb", False), ("rect/gb", False), ("", False),
                                            ("rect_gb\n", False), ("réct", False)])
def test_design_name(tmp_path, name, accepted):
    change = lambda record: record.update(name=name)
    judged(tmp_path, change, accepted, lambda loaded: loaded.name, name, r"^design\.name: ")


@pytest.mark.parametrize("variant, long_name", [("gb", "gate-bulk"), ("trad", "traditional"), ("dc", "dc-bulk")])
@pytest.mark.parametrize("stages", ["auto", 6, "6"])
def test_request_matches(tmp_path, variant, long_name, stages):
    change = lambda record: record["request"].update(variant=long_name, stages=stages)
    assert design.load(write_record(tmp_path, change, variant)).request["stages"] == stages


@pytest.mark.parametrize("variant, long_name", [("gb", "dc-bulk"), ("dc", "gate-bulk"), ("trad", "gate-bulk")])
def test_request_variant_mismatch(tmp_path, variant, long_name):
    refused(tmp_path, lambda record: record["request"].update(variant=long_name), r"^request\.variant: ", variant)


def test_request_variant_defaults_to_gate_bulk(tmp_path):
    refused(tmp_path, lambda record: record["request"].pop("variant"), r"^request\.variant: gate-bulk", "trad")


@pytest.mark.parametrize("stages", [4, 7])
def test_request_stage_mismatch(tmp_path, stages):
    refused(tmp_path, lambda record: record["request"].update(stages=stages), rf"^request\.stages: {stages} differs")


# any JSON value in any place

ODD_VALUES = [None, True, False, 0, -1, 3, 2 ** 70, 10 ** 400, 1e308, -1e308, float("nan"), float("inf"),
              float("-inf"), "", "x", "../x", " 6 ", "\u00b2", "a\nb", [], [1], {}, {"a": 1}]


def places(record):
    """Every field of the design, of one device, of one capacitor and of the request, as (container, key)."""
    yield record, "missing_key"
    for key in list(record):
        yield record, key
    for kind, index in (("devices", 1), ("capacitors", 2)):
        for key in list(record[kind][index]):
            yield record[kind][index], key
        yield record[kind], index
    yield record["capacitors"][2], "stacked"
    yield record["devices"][1], "tie"
    for key in list(record["request"]) + ["cload"]:
        yield record["request"], key


@pytest.mark.parametrize("variant", ["gb", "trad"])
@pytest.mark.parametrize("value", ODD_VALUES, ids=repr)
def test_any_value_anywhere(variant, value):
    count = len(list(places(record_of(variant))))
    refusals = 0
    for number in range(count):
        record = record_of(variant)
        container, key = list(places(record))[number]
        container[key] = copy.deepcopy(value)
        try:
            design.from_dict(record)
        except DesignError as error:
            refusals += 1
            message = str(error)
            assert "\n" not in message, message
            assert re.match(r"(design|devices|capacitors|request)[.\[:]", message), message
    print(f"{variant} {value!r}: {refusals} of {count} places refused")
    assert refusals > 0
