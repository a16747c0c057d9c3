"""Corner headers"""

import re
import shutil
from pathlib import Path

import pytest

from argrectsizer import corners
from argrectsizer.corners import CornerError

HERE = Path(__file__).parent
LIMITS = HERE.parent / "signoff" / "rect900.limits.toml"
CASES = HERE / "cases" / "corners"


@pytest.fixture
def kit(monkeypatch):
    root = corners.pdk_root()
    if not (root / corners.KIT).is_dir():
        pytest.fail(f"{root / corners.KIT}: kit missing, so the header can't be checked")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_ss_matches_the_signoff_header(kit):
    text = corners.header(corners.corner("ss", path=LIMITS))
    expected = (CASES / "ss_27.spice").read_text().replace("/opt/pdk/", f"{kit}/")
    title, rest = text.split("\n", 1)
    assert title == "* run at ss, 1.2 V, 27 C, res high, cap low"
    assert rest == expected
    assert "parameters_res_high.spice" in rest and "parameters_cap_low.spice" in rest


def test_tt_loads_nominal_passives(kit):
    text = corners.header(corners.corner("tt", path=LIMITS))
    for name in ("parameters_res_nom.spice", "parameters_cap_nom.spice", "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice", "corners/tt.spice"):
        assert f"/{name}\n" in text
    assert "_high" not in text and "_low" not in text


def test_ff_loads_low_res_and_high_cap(kit):
    text = corners.header(corners.corner("ff", path=LIMITS))
    assert "rescap/res_low__cap_high.spice\n" in text
    assert "parameters_res_low.spice\n" in text and "parameters_cap_high.spice\n" in text


@pytest.mark.parametrize("temp", [-40, 85])
def test_temperature_override(kit, temp):
    corner = corners.corner("ss", temp, LIMITS)
    text = corners.header(corner, "sweep")
    assert text.startswith(f"* sweep at ss, 1.2 V, {temp} C, res high, cap low\n")
    assert f"\n.temp {temp}\n" in text and ".temp 27" not in text
    assert corners.corner("ss", path=LIMITS).temp == 27


def test_spiceinit_lines():
    assert corners.SPICEINIT == ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                                 "set ngbehavior=hsa")


def test_unknown_corner():
    with pytest.raises(CornerError, match=r"^corner zz: not in .*known: tt, ss, ff, sf, fs"):
        corners.corner("zz", path=LIMITS)


@pytest.mark.parametrize("name, pattern", [("garbled.limits.toml", r"garbled\.limits\.toml: "),
                                           ("missing.limits.toml", r"missing\.limits\.toml: missing$"),
                                           ("no_vdd.limits.toml", r"^corner tt: vdd missing$"),
                                           ("medium.limits.toml", r"^corner ss: res = 'medium' is not one of high, low$")])
def test_unusable_limits_file(name, pattern):
    with pytest.raises(CornerError, match=pattern) as caught:
        corners.load(CASES / name)
    assert "\n" not in str(caught.value)


TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SS = {**TT, "name": "ss", "process": "ss"}


@pytest.mark.parametrize("change, pattern", [({"name": None}, r"^corner 1: name missing"),
                                             ({"process": None}, r"^corner tt: process missing"),
                                             ({"process": "nokit"}, r"^corner tt: process = 'nokit'"),
                                             ({"vdd": "1.2"}, r"^corner tt: vdd = '1.2' is not a number"),
                                             ({"temp": None}, r"^corner tt: temp missing"),
                                             ({**SS, "res": "high"}, r"^corner ss: cap missing"),
                                             ({**SS, "res": "high", "cap": 1}, r"^corner ss: cap = 1 ")])
def test_unusable_corner_field(tmp_path, change, pattern):
    entry = {key: value for key, value in {**TT, **change}.items() if value is not None}
    path = tmp_path / "corner.limits.toml"
    path.write_text("[[corner]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in entry.items()))
    with pytest.raises(CornerError, match=pattern):
        corners.load(path)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CornerError, match=r"nokit/sky130A/libs\.tech/combined/sky130\.lib\.spice: missing$"):
        corners.header(corners.corner("tt", path=LIMITS))


def test_missing_included_file(kit, tmp_path, monkeypatch):
    folder = tmp_path / corners.KIT / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    shutil.copy(kit / corners.KIT / "libs.tech" / "combined" / "sky130.lib.spice", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    missing = tmp_path / corners.KIT / "libs.tech" / "combined" / "continuous" / "parameters_fet_ss.spice"
    with pytest.raises(CornerError, match=rf"^{re.escape(str(missing))}: missing from the kit$"):
        corners.header(corners.corner("ss", path=LIMITS))


def test_missing_extra_model_fails(kit, monkeypatch):
    monkeypatch.setattr(corners, "EXTRA_MODELS", ("libs.tech/ngspice/parasitics/none.model.spice",))
    with pytest.raises(CornerError, match="none.model.spice: missing from the kit"):
        corners.header(corners.corner("tt", path=LIMITS))


def test_extra_models_are_the_ones_signoff_includes():
    import tomllib
    config = tomllib.loads((HERE.parent / "signoff" / "rect900.toml").read_text())
    included = [path.replace("$PDK_ROOT/", "") for path in config["spice"]["include"]]
    assert included == [f"{corners.KIT}/{name}" for name in corners.EXTRA_MODELS]


def test_row_temperatures_of_row_vout():
    assert corners.row_temperatures("vout", LIMITS) == [-40.0, 27.0, 85.0]


@pytest.mark.parametrize("rows, pattern", [
    ('[[spec]]\nname = "pce"\nat = {temp = [27]}\n', r"no row vout$"),
    ('[[spec]]\nname = "vout"\n', r"row vout names no temperatures in at$"),
    ('[[spec]]\nname = "vout"\nat = {temp = []}\n', r"row vout names no temperatures in at$"),
    ('[[spec]]\nname = "vout"\nat = {temp = [-40, "hot"]}\n', r"row vout: temp = 'hot' is not a number$"),
    ('[[spec]]\nname = "vout"\nat = {temp = [-40, true]}\n', r"row vout: temp = True is not a number$"),
    ('[[spec]\nname = "vout"\n', r"limits\.toml: "),
])
def test_row_temperatures_refusals(tmp_path, rows, pattern):
    path = tmp_path / "row.limits.toml"
    path.write_text(rows)
    with pytest.raises(CornerError, match=pattern):
        corners.row_temperatures("vout", path)


def test_packaged_limits_are_the_project_limits():
    # the commands read the packaged copy from any folder, signoff reads the project's
    assert corners.LIMITS != LIMITS and corners.LIMITS.is_file()
    assert corners.LIMITS.read_bytes() == LIMITS.read_bytes(), \
        "src/argrectsizer/data/rect900.limits.toml differs from signoff/rect900.limits.toml: copy it again"
    assert corners.load() == corners.load(LIMITS)
    for row in ("vout", "pce"):
        assert corners.row_temperatures(row) == corners.row_temperatures(row, LIMITS)
