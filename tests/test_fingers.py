import pytest

from layout.fingers import merge_fingers

NETLIST = """\
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
X3 Y A VDD VDD sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=1u l=0.13u
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u
Cw0 A Y 1e-16
.ends cell
"""


def merged_lines():
    lines, before, after = merge_fingers(NETLIST.splitlines(keepends=True))
    return lines, before, after


def test_parallel_fingers_become_one_device_with_ng():
    lines, before, after = merged_lines()
    assert (before, after) == (6, 5)
    nmos = lines[1].split()
    assert nmos[:6] == ["X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    parameters = dict(field.split("=") for field in nmos[6:])
    # The drain of X0 is Y, and X1 has Y on its source side, so its source area joins ad
    assert float(parameters["ad"]) == pytest.approx(0.76e-12)
    assert float(parameters["as"]) == pytest.approx(1.06e-12)
    assert float(parameters["pd"]) == pytest.approx(4.76e-6)
    assert float(parameters["ps"]) == pytest.approx(7.06e-6)
    assert float(parameters["w"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "2"
    assert parameters["pre_layout"] == "0"


def test_other_widths_and_shorted_devices_stay_apart():
    lines, _, _ = merged_lines()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["X0", "X2", "X3", "X4", "X5"]


def test_other_lines_are_copied():
    lines, _, _ = merged_lines()
    assert lines[0] == ".subckt cell A Y VDD VSS\n"
    assert "Cw0 A Y 1e-16\n" in lines
    assert lines[-1] == ".ends cell\n"


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="line 3: cannot read"):
        merge_fingers(NETLIST.replace("X1 VSS A Y VSS sg13_lv_nmos ad=0.38p", "X1 VSS A Y VSS sg13_lv_nmos ad=0.38q")
                      .splitlines(keepends=True))


def test_missing_area_fails():
    with pytest.raises(ValueError, match="lacks"):
        merge_fingers(NETLIST.replace(" as=0.68p", "").splitlines(keepends=True))


def test_device_with_ng_is_refused():
    with pytest.raises(ValueError, match="already a multi-finger"):
        merge_fingers(NETLIST.replace("w=1u l=0.13u", "w=1u l=0.13u ng=2").splitlines(keepends=True))
