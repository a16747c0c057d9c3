"""Design files"""

import json

import pytest

from argrectsizer import design
from argrectsizer.design import DesignError


def make(variant="gb", stages=6):
    return design.build(f"rect_{variant}", variant, stages, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15},
                        {"m1": 8, "m2": 8}, (23.0, 60.0), (23.0, 60.0))


def write_record(tmp_path, change):
    record = design.to_dict(make())
    change(record)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    return path


def test_round_trip(tmp_path):
    original = make()
    design.save(original, tmp_path / "design.json")
    assert design.load(tmp_path / "design.json") == original


def test_missing_field(tmp_path):
    path = write_record(tmp_path, lambda record: record["devices"][2].pop("l_um"))
    with pytest.raises(DesignError, match=r"^devices\[2\]\.l_um: missing"):
        design.load(path)


@pytest.mark.parametrize("content", [b'{"name": "rect", ', b"\xff\xfe\x00garbage"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "design.json"
    path.write_bytes(content)
    with pytest.raises(DesignError, match=r"^design: .* is not JSON"):
        design.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match=r"^design: no file"):
        design.load(tmp_path / "absent.json")


def test_finger_width_limit(tmp_path):
    # 8 fingers: 3.36 um gives exactly 0.42 um a finger, 3.35 um falls just short
    design.load(write_record(tmp_path, lambda record: record["devices"][0].update(w_um=3.36)))
    with pytest.raises(DesignError, match=r"^devices\[0\]\.w_um: .*0\.42"):
        design.load(write_record(tmp_path, lambda record: record["devices"][0].update(w_um=3.35)))


def test_unknown_body_net(tmp_path):
    path = write_record(tmp_path, lambda record: record["devices"][1].update(body="VDD"))
    with pytest.raises(DesignError, match=r"^devices\[m2_1\]\.body: 'VDD'"):
        design.load(path)


@pytest.mark.parametrize("variant, stage, m1, m2", [("gb", 1, "VSS", "a1"), ("gb", 3, "v2", "a3"),
                                                    ("trad", 1, "VSS", "VSS"), ("trad", 3, "VSS", "VSS"),
                                                    ("dc", 1, "VSS", "VSS"), ("dc", 3, "v2", "v2")])
def test_body_nets(variant, stage, m1, m2):
    built = make(variant)
    assert (built.device(f"m1_{stage}").body, built.device(f"m2_{stage}").body) == (m1, m2)
    assert design.body_net(variant, "m1", stage, 6) == m1
    assert design.body_net(variant, "m2", stage, 6) == m2


@pytest.mark.parametrize("value, accepted", [(0.5, True), (0.495, False), (2.0, True), ("1u", False), (0, False)])
def test_tie_diode_side(tmp_path, value, accepted):
    path = write_record(tmp_path, lambda record: record.update(tie_diode_um=value))
    if accepted:
        assert design.load(path).tie_diode_um == value
    else:
        with pytest.raises(DesignError, match="tie_diode_um"):
            design.load(path)


def test_tie_diode_default(tmp_path):
    path = write_record(tmp_path, lambda record: record.pop("tie_diode_um"))
    assert design.load(path).tie_diode_um == 1.0
