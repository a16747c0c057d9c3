"""Well junctions and well figures"""

import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from argrectsizer import bench, corners, design, netlist, ngspice, wells
from argrectsizer.bench import BenchError
from argrectsizer.wells import WellError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wells"
REFERENCE = ROOT / "designs" / "rect900_gb.json"
TRADITIONAL = ROOT / "designs" / "rect900_trad.json"
# seven stages of W = 40 um in 8 fingers of 5 um at L = 0.15 um
FIVE_UM_FINGERS = ROOT / "designs" / "sizes" / "size_gb_n7_w40.json"


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


@pytest.fixture(scope="module")
def schematic(reference, tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / "rect900_gb.spice"
    path.write_text(netlist.render(reference))
    return path


def case_folder(tmp_path, bias=None, currents=(1e-8, 2e-8), columns=None):
    """The case run folder with a wells record of a 0.5 V peak sine on the p-well and flat currents."""
    for name in ("cells.spice", "run.sp", "steady.window"):
        shutil.copy(CASES / name, tmp_path / name)
    bias = bias or (lambda t: 0.5 * math.sin(2 * math.pi * 1e6 * t))
    columns = columns or ("dpw_m2_1_v", "dpw_m2_1_i", "xsub_v", "xsub_i")
    values = {"dpw_m2_1_v": bias, "dpw_m2_1_i": lambda t: currents[0], "xsub_v": lambda t: -1.2,
              "xsub_i": lambda t: currents[1]}
    lines = [" time " + " ".join(columns)]
    for step in range(1001):
        time = step * 5e-9
        lines.append(f" {time:.9e} " + " ".join(f"{values[column](time):.9e}" for column in columns))
    (tmp_path / wells.WELLS_FILE).write_text("\n".join(lines) + "\n")
    return tmp_path


# junctions from the design file and the drawn wells

def test_one_junction_for_each_pwell_and_the_substrate(reference):
    found = wells.junctions(reference)
    assert [junction.name for junction in found[:-1]] == [f"dpw_{device.name}" for device in reference.devices]
    assert [junction.anode for junction in found[:-1]] == [device.body for device in reference.devices]
    assert {junction.cathode for junction in found} == {"VOUT"}
    assert found[-1].name == "xsub" and found[-1].anode == "VSS" and found[-1].model == wells.SUBSTRATE_MODEL


def test_pwell_area_by_hand():
    # W = 40 um in 8 fingers of 5 um at L = 0.15 um: diffusion 8 x 0.15 + 9 x 0.29 = 3.81 um wide,
    # p+ ring 0.4 + 0.29 um out on each side, hole 0.2 um past the ring: 3.81 + 2 x 0.89 = 5.59 um.
    # Ring top 5 + 0.25 + 0.37 + 0.3 + 0.29 = 6.21 um, and the lower gate bar mirrors the upper one, so the
    # bottom is -0.25 - 0.37 - 0.3 - 0.29 = -1.21 um, plus 0.2 um each: 7.82 um.
    junction = wells.junctions(design.load(FIVE_UM_FINGERS))[-2]
    assert junction.name == "dpw_m2_7"
    assert junction.area_um2 == pytest.approx(5.59 * 7.82, abs=1e-6)
    assert junction.perimeter_um == pytest.approx(2 * (5.59 + 7.82), abs=1e-6)


def test_no_junction_without_a_deep_nwell():
    assert wells.junctions(design.load(TRADITIONAL)) == []
    assert "pw2dn" not in bench.steady(design.load(TRADITIONAL))


def test_moved_body_moves_its_junction(reference):
    last = reference.stages
    devices = [replace(device, body="VOUT") if device.name == f"m2_{last}" else device for device in reference.devices]
    moved = replace(reference, devices=devices)
    lines = wells.deck(moved)["elements"]
    assert any(line.startswith(f"dpw_m2_{last} vout vout ") for line in lines)
    assert not any(line.startswith(f"dpw_m2_{last} xdut.a{last} ") for line in lines)


def test_perimeter_folded_into_the_area(reference):
    # M1 of W = 40 um in 8 fingers of 5 um: 5.59 x 7.82 um of p-well and 26.82 um of perimeter
    junction = wells.junctions(design.load(FIVE_UM_FINGERS))[0]
    line = wells.element(junction)
    area = 43.7138 + 26.82 * 3.743 / 3.824
    assert line == f"dpw_m1_1 0 vout {wells.WELL_MODEL} area={area:.6g} pj=0"
    # the deep n-well of the reference runs from x = 1.69 to 136.03 um and from y = 68.165 to 78.285 um
    assert wells.element(wells.junctions(reference)[-1]).endswith(
        f"area={134.34 * 10.12:.6g} perim={2 * (134.34 + 10.12):.6g}")


def test_schematic_gains_no_junction(reference):
    text = netlist.render(reference)
    for model in wells.MODELS + ("pw2dn", "ps2dn"):
        assert model not in text


def test_junctions_land_on_the_body_terminals(reference, tmp_path):
    # in a reduced netlist the body of m2_1 is its own piece of a1
    cell = tmp_path / "cell.spice"
    text = netlist.render(reference).replace("xm2_1 a1 a1 v1 a1 ", "xm2_1 a1 a1 v1 a1__m2_1_b ")
    text = text.replace("xm1_1 VSS VSS a1 VSS ", "xm1_1 VSS VSS a1 VSS__m1_1_b ")
    assert "a1__m2_1_b" in text and "VSS__m1_1_b" in text
    cell.write_text(text.replace("\nxcc1 ", "\nR90 a1 a1__m2_1_b 1\nR91 VSS VSS__m1_1_b 1\nxcc1 ", 1))
    lines = wells.deck(reference, cell)["elements"]
    assert any(line.startswith("dpw_m2_1 xdut.a1__m2_1_b vout ") for line in lines)
    assert any(line.startswith("dpw_m1_2 xdut.v1 vout ") for line in lines)
    assert any(line.startswith("dpw_m1_1 xdut.VSS__m1_1_b vout ") for line in lines)
    assert any(line.startswith("xsub 0 vout ") for line in lines)
    # one junction for each device and one for the substrate
    assert wells.check_nodes(bench.steady(reference, netlist=cell), cell) == 2 * reference.stages + 1


def test_body_on_another_net_than_the_design_file_fails(reference, tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(netlist.render(reference).replace("xm2_1 a1 a1 v1 a1 ", "xm2_1 a1 a1 v1 v1 "))
    with pytest.raises(WellError, match="body of Xm2_1 is on net v1"):
        wells.deck(reference, cell)


# every node that a bench names is a node of the netlist

def test_steady_deck_names_nodes_of_the_schematic(reference, schematic):
    deck = bench.steady(reference, netlist=schematic)
    assert bench.check_junctions(deck, reference, schematic) == 2 * reference.stages + 1
    assert bench.foreign_nets(deck) == []


@pytest.mark.parametrize("node", ["xdut.a9", "xdut.vout", "xdut.a1__m2_1_x", "a1"])
def test_missing_junction_node_fails(reference, schematic, node):
    deck = bench.steady(reference, netlist=schematic).replace("dpw_m2_1 xdut.a1 ", f"dpw_m2_1 {node} ")
    with pytest.raises(BenchError, match="not inner nodes"):
        bench.check_junctions(deck, reference, schematic)


def test_missing_or_garbled_netlist_fails(reference, schematic, tmp_path):
    deck = bench.steady(reference, netlist=schematic)
    with pytest.raises(BenchError, match="missing"):
        bench.check_junctions(deck, reference, tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(schematic.read_text().replace(".ends", ".endz"))
    with pytest.raises(BenchError):
        bench.check_junctions(deck, reference, garbled)


def test_deck_without_junction_lines_fails(reference, schematic):
    deck = "\n".join(line for line in bench.steady(reference).splitlines() if not line.startswith(("dpw_", "xsub")))
    with pytest.raises(WellError, match="no junction lines"):
        wells.check_nodes(deck, schematic)


def test_junction_probe_is_no_foreign_net_but_a_precharge_is(reference):
    deck = bench.steady(reference)
    assert bench.foreign_nets(deck) == []
    assert bench.foreign_nets(deck.replace(".end\n", ".ic v(xdut.a2)=1\n.end\n")) == ["xdut.a2"]


# picking the largest

@pytest.mark.parametrize("values, expected", [({"dpw_m2_7": 0.2, "dpw_m2_8": 0.5}, ("dpw_m2_8", 0.5)),
                                              ({"dpw_m2_8": 0.5, "dpw_m2_7": 0.2}, ("dpw_m2_8", 0.5)),
                                              ({"dpw_m1_1": -1.2, "xsub": -1.3}, ("dpw_m1_1", -1.2)),
                                              ({"xsub": -1.3, "dpw_m1_1": -1.2}, ("dpw_m1_1", -1.2))])
def test_largest_in_both_orders(values, expected):
    assert wells.largest(values) == expected


@pytest.mark.parametrize("values", [{}, {"dpw_m2_8": float("nan")}, {"dpw_m2_8": None}])
def test_largest_refuses_nothing_and_garbage(values):
    with pytest.raises(WellError):
        wells.largest(values)


# figures of a run folder, as the post script reads them

def test_case_figures_by_hand(tmp_path):
    # the window covers periods 2 and 3 of 1 MHz: a 0.5 V peak sine reads 500 mV, and the flat
    # 10 nA and 20 nA average to themselves, so the largest current is the substrate's
    found = wells.measure(case_folder(tmp_path))
    assert found.bias_mv == pytest.approx(500, abs=0.05) and found.bias_junction == "dpw_m2_1"
    assert found.current_ua == pytest.approx(0.02, rel=1e-6) and found.current_junction == "xsub"


def test_pulsed_current_reads_its_peak_and_its_average(tmp_path):
    # 40 nA for the first tenth of every period: a peak of 0.04 uA and an average of 0.004 uA
    folder = case_folder(tmp_path, currents=(1e-9, 2e-9))
    text = (folder / wells.WELLS_FILE).read_text().splitlines()
    lines = [text[0]]
    for line in text[1:]:
        words = line.split()
        phase = (float(words[0]) * 1e6) % 1
        words[2] = f"{4e-8 if phase < 0.1 - 1e-9 else 0.0:.9e}"
        lines.append(" " + " ".join(words))
    (folder / wells.WELLS_FILE).write_text("\n".join(lines) + "\n")
    found = wells.measure(folder)
    assert found.current_ua == pytest.approx(0.04, rel=1e-6) and found.current_junction == "dpw_m2_1"
    assert found.average_ua == pytest.approx(0.004, rel=0.06) and found.average_junction == "dpw_m2_1"


def test_case_figures_with_the_currents_swapped(tmp_path):
    found = wells.measure(case_folder(tmp_path, currents=(3e-8, 2e-8)))
    assert found.current_ua == pytest.approx(0.03, rel=1e-6) and found.current_junction == "dpw_m2_1"


def test_bias_outside_the_window_is_not_read(tmp_path):
    # a 0.9 V spike in the first period lies before the window
    spike = lambda t: 0.9 if t < 1e-6 else 0.5 * math.sin(2 * math.pi * 1e6 * t)
    assert wells.measure(case_folder(tmp_path, bias=spike)).bias_mv == pytest.approx(500, abs=0.05)


def test_missing_waveform_fails(tmp_path):
    folder = case_folder(tmp_path, columns=("dpw_m2_1_v", "dpw_m2_1_i", "xsub_v"))
    with pytest.raises(WellError, match="no waveform xsub_i"):
        wells.measure(folder)


def test_missing_or_garbled_record_fails(tmp_path):
    folder = case_folder(tmp_path)
    text = (folder / wells.WELLS_FILE).read_text()
    (folder / wells.WELLS_FILE).write_text(text.replace("1.000000000e-08", "1.0e-0x", 1))
    with pytest.raises(WellError, match="not a number"):
        wells.measure(folder)
    (folder / wells.WELLS_FILE).unlink()
    with pytest.raises(WellError, match="missing"):
        wells.measure(folder)


def test_post_script_prints_both_figures(tmp_path, capsys):
    assert wells.main([str(case_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "pw_fwd_mv = 500" in out and "pw_fwd_ua = 0.02\n" in out and "pw_avg_ua = 0.02\n" in out


def test_post_script_fails_a_run_whose_junction_node_is_missing(tmp_path, capsys):
    folder = case_folder(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("xdut.a1__m2_1_b", "xdut.a1__m2_1_c"))
    assert wells.main([str(folder)]) == 1
    out = capsys.readouterr().out
    assert "xdut.a1__m2_1_c" in out and "pw_fwd" not in out


def test_post_script_fails_without_the_simulated_netlist(tmp_path, capsys):
    folder = case_folder(tmp_path)
    (folder / "cells.spice").unlink()
    assert wells.main([str(folder)]) == 1
    assert "no included netlist defines cellx" in capsys.readouterr().out


# the junction card against hand values and the combined library

def junction_deck(corner, lines, control):
    return "\n".join([f"* junction check at {corner}", corners.header(corner).rstrip("\n"), *lines, ".control",
                      "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def test_junction_card_by_hand(tmp_path):
    # 0 V: cj x area of the folded card at tt 27 C, the combined library's 3.824e-4 F/m2; 0.5 V forward:
    # js A exp(V / n Vt) with js = 1.4693e-17 A/um2 and n = 1.0791 at tnom 30 C, taken at 27 C with xti = 3, eg = 1.17
    area = 66.2674
    lines = [*wells.deck(design.load(REFERENCE))["params"], "vzero zero 0 dc 0 ac 1", "vfwd fwd 0 dc 0.5",
             f"dzero zero 0 {wells.WELL_MODEL} area={area} pj=0", f"dfwd fwd 0 {wells.WELL_MODEL} area={area} pj=0"]
    omega = 2 * math.pi * 1e6
    control = ["ac lin 1 1e6 1e6", f"let czero = -imag(i(vzero))/{omega:.9e}", "print czero", "op",
               "let ifwd = -i(vfwd)", "print ifwd"]
    print("running the junction card at tt 27 C", flush=True)
    result = ngspice.run(junction_deck(corners.corner("tt", 27), lines, control), tmp_path, usage=())
    assert result.figure("czero") == pytest.approx(3.824e-16 * area, rel=0.01)
    kelvin, nominal = 300.15, 303.15
    vt = 1.380649e-23 * kelvin / 1.602176634e-19
    saturation = 1.4693e-17 * area * math.exp((kelvin / nominal - 1) * 1.17 / (1.0791 * vt)
                                               + 3 / 1.0791 * math.log(kelvin / nominal))
    assert result.figure("ifwd") == pytest.approx(saturation * math.expm1(0.5 / (1.0791 * vt)), rel=0.02)


def test_folded_junction_matches_the_combined_pw2dn_at_zero_bias(tmp_path, reference):
    # the kit's combined pw2dn with the drawn area and perimeter, against the folded noresistor card, at ss
    junction = wells.junctions(reference)[0]
    lines = [*wells.deck(reference)["params"], "va a 0 dc 0 ac 1", "vb b 0 dc 0 ac 1",
             wells.element(replace(junction, name="dfold", anode="a", cathode="VSS")).replace(" xdut.a 0 ", " a 0 "),
             f"xdrawn b 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={junction.area_um2} "
             f"perim={junction.perimeter_um}"]
    control = ["ac lin 1 1e6 1e6", f"let cfold = -imag(i(va))/{2 * math.pi * 1e6:.9e}",
               f"let cdrawn = -imag(i(vb))/{2 * math.pi * 1e6:.9e}", "print cfold cdrawn"]
    print("running the folded and the drawn junction at ss 27 C", flush=True)
    result = ngspice.run(junction_deck(corners.corner("ss", 27), lines, control), tmp_path, usage=())
    assert result.figure("cfold") == pytest.approx(result.figure("cdrawn"), rel=0.005)
    assert result.figure("cfold") > 1.1 * 3.824e-16 * (junction.area_um2 + 0.97882 * junction.perimeter_um)


# a held run with the junctions at the corner that aborted on the kit's junction models

def test_held_run_with_junctions_at_ss_cold(reference, schematic, tmp_path):
    print("running steady on the rect900_gb schematic with junctions at ss -40 C", flush=True)
    row = bench.run_steady(reference, schematic, corners.corner("ss", -40), tmp_path / "run")
    assert abs(row.drift_mv) <= bench.DRIFT_MV
    assert 300 < row.pw_fwd_mv < 700
    assert row.pw_fwd_ua < 0.03
    assert (tmp_path / "run" / wells.WELLS_FILE).is_file()


def test_post_script_crash_is_a_failure(tmp_path, capsys, monkeypatch):
    def crash(*arguments, **options):
        raise ZeroDivisionError("division by zero")
    monkeypatch.setattr(wells, "measure", crash)
    assert wells.main([str(case_folder(tmp_path))]) == 1
    out = capsys.readouterr().out
    assert "wells: internal error, ZeroDivisionError" in out and "pw_fwd" not in out
