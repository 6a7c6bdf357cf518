import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import merge_fingers  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=4p pd=7u as=0.5p ps=2u w=3u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
X3 d vss s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u pre_layout=0
X4 d g vdd vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=1.55u l=1u pre_layout=0
X5 d g vdd vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=1.55u l=1u ng=2 pre_layout=0
X6 d s vss rppd l=4.63u w=4u b=0
C0 d vss 1.5f
.ends
"""


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("Xmerged")]
    return [(words[1:6], dict(word.split("=") for word in words[6:])) for words in lines]


def find(text, nets, length):
    for terminals, values in devices(text):
        if terminals == nets and float(values["l"]) == pytest.approx(length):
            return values
    raise AssertionError(f"no merged device {nets} l={length}")


def test_parallel_fingers_become_one_device():
    text = merge_fingers.merge(NETLIST, "core")
    values = find(text, ["d", "g", "s", "vss", "sg13_lv_nmos"], 0.13e-6)
    assert float(values["w"]) == pytest.approx(5e-6)
    assert values["ng"] == "2"
    assert values["pre_layout"] == "0"


def test_a_finger_drawn_the_other_way_gives_its_areas_to_the_right_side():
    values = find(merge_fingers.merge(NETLIST, "core"), ["d", "g", "s", "vss", "sg13_lv_nmos"], 0.13e-6)
    # X1 has d and s swapped, so its as (0.5p) is on d and its ad (4p) on s
    assert float(values["ad"]) == pytest.approx(1.5e-12)
    assert float(values["as"]) == pytest.approx(6e-12)
    assert float(values["pd"]) == pytest.approx(5e-6)
    assert float(values["ps"]) == pytest.approx(12e-6)


def test_other_lengths_gates_and_kinds_stay_apart():
    text = merge_fingers.merge(NETLIST, "core")
    assert len(devices(text)) == 4
    assert float(find(text, ["d", "g", "s", "vss", "sg13_lv_nmos"], 1e-6)["w"]) == pytest.approx(2e-6)
    assert float(find(text, ["d", "vss", "s", "vss", "sg13_lv_nmos"], 0.13e-6)["w"]) == pytest.approx(2e-6)
    pmos = find(text, ["d", "g", "vdd", "vdd", "sg13_lv_pmos"], 1e-6)
    assert float(pmos["w"]) == pytest.approx(3.1e-6)
    assert pmos["ng"] == "3"


def test_resistors_and_capacitors_are_kept_and_the_subcircuit_closes():
    text = merge_fingers.merge(NETLIST, "core")
    assert "X6 d s vss rppd l=4.63u w=4u b=0\n" in text
    assert "C0 d vss 1.5f\n" in text
    lines = text.splitlines()
    assert lines[-1] == ".ends"
    assert all(line.startswith("Xmerged") for line in lines[-5:-1])


def test_fingers_on_a_kept_net_stay_as_extracted():
    text = merge_fingers.merge(NETLIST, "core", keep=["s"])
    assert "X0 d g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.13u pre_layout=0\n" in text
    assert "X1 s g d vss sg13_lv_nmos ad=4p pd=7u as=0.5p ps=2u w=3u l=0.13u pre_layout=0\n" in text
    assert len(devices(text)) == 1
    assert float(find(text, ["d", "g", "vdd", "vdd", "sg13_lv_pmos"], 1e-6)["w"]) == pytest.approx(3.1e-6)


@pytest.mark.parametrize("old, new", [
    (".subckt core", ".subckt other"),
    (".ends\n", ""),
    ("w=3u ", "w=3x "),
    ("w=3u ", ""),
    ("ad=4p", "ad"),
])
def test_garbled_or_missing_input_fails(old, new):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(old, new, 1), "core")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    status = merge_fingers.main([str(tmp_path / "none.spice"), "--cell", "core", "--out", str(tmp_path / "out")])
    assert status == 1
    assert "Error" in capsys.readouterr().err


COUPLED = """* bias, extracted by Magic
.subckt bias a b vdd vss
X0 a b vss rppd l=4u w=1u b=0
C0 a b 2f
C1 b a 3e-15
C2 a vdd 1f
C3 b vss 0.5f
.ends
"""


def capacitors(text):
    lines = [line.split() for line in text.splitlines()]
    return sorted((words[1], words[2], merge_fingers.spice_number(words[3])) for words in lines
                  if words and words[0][0] == "C")


def test_a_coupling_becomes_a_capacitor_to_ground_on_each_net():
    text = merge_fingers.merge(COUPLED, "bias", ground="vss")
    assert capacitors(text) == [("a", "vdd", pytest.approx(1e-15)), ("a", "vss", pytest.approx(5e-15)),
                                ("b", "vss", pytest.approx(0.5e-15)), ("b", "vss", pytest.approx(5e-15))]
    assert "supplies moved to vss" in text


def test_couplings_stay_without_a_ground():
    assert capacitors(merge_fingers.merge(COUPLED, "bias")) == capacitors(COUPLED)


def test_garbled_capacitor_or_ground_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(COUPLED.replace("C0 a b 2f", "C0 a b"), "bias", ground="vss")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(COUPLED.replace("C0 a b 2f", "C0 a b twof"), "bias", ground="vss")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(COUPLED, "bias", ground="nokit_ground")
