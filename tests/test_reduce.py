"""Reduced extracted netlist"""

from pathlib import Path

import pytest

from argrectsizer import reduce
from argrectsizer.reduce import ReduceError

CASES = Path(__file__).resolve().parent / "cases" / "reduce"


def text(name):
    return (CASES / name).read_text()


def reduced(name, *changes, **values):
    extracted = text(f"{name}.spice")
    for old, new in (*changes, *values.items()):
        extracted = extracted.replace(old, new)
    return reduce.reduce(reduce.parse(extracted, f"{name}.spice"), reduce.read(CASES / f"{name}.schematic.spice"))


def resistors(result):
    return {(first, second): value for _, first, second, value in result.resistors}


def capacitors(result):
    return {name: (first, second, value) for name, first, second, value in result.capacitors}


def test_ladder_is_its_series_value():
    result = reduced("ladder")
    assert resistors(result) == {("A", "A__c1_1"): pytest.approx(1600.5, rel=1e-9),
                                 ("B", "B__c1_2"): pytest.approx(2.0, rel=1e-9)}
    assert result.devices == [("Xc1", ["A__c1_1", "B__c1_2"], "sky130_fd_pr__cap_mim_m3_1", "l=10 w=10")]


def test_capacitor_moves_whole_to_nearest_kept_node():
    # C0 sits 100 Ohm from port A and 1500.5 Ohm from the capacitor, C1 600.5 and 1000 Ohm
    result = reduced("ladder")
    assert capacitors(result) == {"C0": ("A", "B", pytest.approx(1.5e-15)),
                                  "C1": ("A", "B__c1_2", pytest.approx(2.5e-15))}
    assert result.capacitance() == pytest.approx(4e-15, rel=1e-12)


def test_capacitor_follows_the_shorter_side():
    # 500 Ohm to the capacitor is now shorter than 600.5 Ohm to the port
    result = reduced("ladder", ("A__n3 A__t1 1k", "A__n3 A__t1 500"))
    assert capacitors(result)["C1"][:2] == ("A__c1_1", "B__c1_2")
    assert resistors(result)[("A", "A__c1_1")] == pytest.approx(1100.5, rel=1e-9)


@pytest.mark.parametrize("first, second, node", [("1k", "3k", "A__c2_1"), ("3k", "1k", "A__c1_1")])
def test_unequal_distances_in_both_orders(first, second, node):
    result = reduced("star", FIRST=first, SECOND=second)
    assert capacitors(result)["C0"][0] == node


def test_star_reduces_to_its_mesh():
    # star of 100, 200 and 400 Ohm, and 4 kOhm in series across the two capacitors
    result = resistors(reduced("star", FIRST="1k", SECOND="3k"))
    assert result[("A", "A__c1_1")] == pytest.approx(350.0, rel=1e-9)
    assert result[("A", "A__c2_1")] == pytest.approx(700.0, rel=1e-9)
    assert result[("A__c1_1", "A__c2_1")] == pytest.approx(1 / (1 / 1400 + 1 / 4000), rel=1e-9)


def test_fingers_join_into_one_device():
    result = reduced("pair")
    assert result.devices == [("Xm1", ["D__m1_d", "D__m1_g", "S__m1_s", "S__m1_b"], "sky130_fd_pr__nfet_01v8_lvt",
                               "w=2 l=0.15 m=2 ad=0.59 as=0.245 pd=4.59 ps=2.245")]
    assert resistors(result) == {("D", "D__m1_d"): pytest.approx(10), ("D", "D__m1_g"): pytest.approx(30),
                                 ("S", "S__m1_b"): pytest.approx(70), ("S", "S__m1_s"): pytest.approx(50)}
    assert capacitors(result) == {"C0": ("D__m1_d", "S__m1_s", pytest.approx(1e-15))}


STACKED_SCHEMATIC = """* stacked pair schematic
.subckt stacked A B
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_m5 B A sky130_fd_pr__cap_mim_m3_2 w=10 l=10
.ends
"""

STACKED_EXTRACTED = """* stacked pair, the upper capacitor written top plate first as Magic does
.subckt stacked A B
X0 A__t1 B__t2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 B__t3 A__t4 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
R0 A A__t1 2
R1 A__t1 A__t4 3
R2 B B__t2 5
R3 B B__t3 7
.ends stacked
"""


def test_stacked_capacitors_keep_both_models():
    result = reduce.reduce(reduce.parse(STACKED_EXTRACTED, "stacked.spice"),
                           reduce.parse(STACKED_SCHEMATIC, "stacked.schematic.spice"))
    assert result.devices == [("Xc1", ["A__c1_1", "B__c1_2"], "sky130_fd_pr__cap_mim_m3_1", "w=10 l=10"),
                              ("Xc1_m5", ["B__c1_m5_1", "A__c1_m5_2"], "sky130_fd_pr__cap_mim_m3_2", "w=10 l=10")]
    assert resistors(result) == {("A", "A__c1_1"): pytest.approx(2), ("A__c1_1", "A__c1_m5_2"): pytest.approx(3),
                                 ("B", "B__c1_2"): pytest.approx(5), ("B", "B__c1_m5_1"): pytest.approx(7)}


def test_fingers_on_different_nets_fail():
    with pytest.raises(ReduceError, match=r"X1 \(sky130_fd_pr__nfet_01v8_lvt on S D E S\) is no device of the schematic"):
        reduced("pair", ("D__t3 D__t4 S__t4", "D__t3 E__t4 S__t4"))


@pytest.mark.parametrize("change, message", [
    (("ps=4.6 w=2 l=0.15", "ps=4.6 w=3 l=0.15"), r"m1: its fingers differ in w \(2, 3\)"),
    (("ps=4.6 w=2 l=0.15", "ps=4.6 w=2 l=0.15 m=2"), "m1: finger X1 has m=2"),
    (("ad=0.2 pd=2.2 ", ""), "m1: finger X1 has no ad"),
])
def test_fingers_that_can_not_merge_fail(change, message):
    with pytest.raises(ReduceError, match=message):
        reduced("pair", change)


def test_missing_finger_fails():
    change = ("X1 A__t2 C sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "C9 A__t2 C 1f")
    with pytest.raises(ReduceError, match="c2 of the schematic has no device in the extraction"):
        reduced("star", change, FIRST="1k", SECOND="1k")


@pytest.mark.parametrize("line, message", [
    ("L1 A B 1n", "element L1 is of a type that the reduction does not know"),
    ("X9 A B sky130_fd_pr__res_generic_po w=1 l=2", "X9 is a sky130_fd_pr__res_generic_po, which the reduction does not know"),
    ("R9 A A__n1 abc", "R9 has no number as its value"),
    ("R9 A A__n1 -5", "R9 must have a value above zero"),
    ("R9 A B 5", "R9 joins nets A and B"),
    (".param x=1", ".param is a card that the reduction does not know"),
])
def test_unknown_or_garbled_line_fails(line, message):
    with pytest.raises(ReduceError) as caught:
        reduced("ladder", (".ends ladder", f"{line}\n.ends ladder"))
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("change, message", [
    ((".ends ladder", ""), "has no .ends"),
    (("* ladder", "R9 A B 1\n* ladder"), "lies outside the .subckt"),
    ((".subckt ladder A B", ".subckt ladder A B C"), "ports A B C differ"),
    (("C1 A__n3 B__t1 2.5e-15", "C1 A__n3 2.5e-15"), "C1 needs two nodes and a value"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(ReduceError, match=message):
        reduced("ladder", change)


def test_schematic_net_with_double_underscore_fails(tmp_path):
    schematic = tmp_path / "ladder.schematic.spice"
    schematic.write_text(text("ladder.schematic.spice").replace("xc1 A B", "xc1 A B__x"))
    with pytest.raises(ReduceError, match="net B__x of xc1 holds __"):
        reduce.reduce(reduce.parse(text("ladder.spice"), "ladder.spice"), reduce.read(schematic))


def test_node_that_reaches_nothing_fails():
    with pytest.raises(ReduceError, match="node A__lost of net A reaches no device terminal or port"):
        reduced("ladder", ("C0 A__n1 B 1.5f", "C0 A__lost B 1.5f"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReduceError, match="no such netlist"):
        reduce.read(tmp_path / "nothing.spice")
    (tmp_path / "binary.spice").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(ReduceError, match="not a text netlist"):
        reduce.read(tmp_path / "binary.spice")


def test_command_writes_the_reduced_netlist(tmp_path, capsys):
    out = tmp_path / "reduced" / "pair.spice"
    assert reduce.main([str(CASES / "pair.spice"), str(CASES / "pair.schematic.spice"), "-o", str(out)]) == 0
    written = out.read_text()
    assert written.startswith("* pair reduced extracted netlist, generated by argrectsizer")
    assert ".subckt pair D S\n" in written and written.endswith(".ends pair\n")
    assert reduce.nodes(out) >= {"D", "S", "D__m1_d", "S__m1_b"}
    assert "wrote" in capsys.readouterr().out


def test_command_fails_in_one_line(tmp_path, capsys):
    out = tmp_path / "pair.spice"
    assert reduce.main([str(CASES / "pair.spice"), str(tmp_path / "none.spice"), "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no such netlist" in error
    assert not out.exists()


def test_command_keeps_the_design_hash(tmp_path, capsys):
    # the reduced netlist carries the schematic's design hash on, and a schematic without one gives none
    schematic = tmp_path / "pair.schematic.spice"
    line = "* design sha256 " + "0123456789abcdef" * 4
    schematic.write_text((CASES / "pair.schematic.spice").read_text().replace("* pair schematic\n",
                                                                              f"* pair schematic\n{line}\n"))
    out = tmp_path / "pair.spice"
    assert reduce.main([str(CASES / "pair.spice"), str(schematic), "-o", str(out)]) == 0
    assert out.read_text().splitlines()[1] == line
    assert reduce.main([str(CASES / "pair.spice"), str(CASES / "pair.schematic.spice"), "-o", str(out)]) == 0
    assert "design sha256" not in out.read_text()


def test_command_refuses_a_garbled_design_hash(tmp_path, capsys):
    schematic = tmp_path / "pair.schematic.spice"
    text = (CASES / "pair.schematic.spice").read_text()
    schematic.write_text("* pair schematic\n* design sha256 not-a-hash\n" + text)
    out = tmp_path / "pair.spice"
    assert reduce.main([str(CASES / "pair.spice"), str(schematic), "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "garbled design hash" in error and not out.exists()
