import os
import re
import subprocess
from pathlib import Path

import pytest

from layout.fingers import merge_fingers

CASES = Path(__file__).parent / "cases"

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


def test_parallel_fingers_become_one_device_with_m():
    lines, before, after = merged_lines()
    assert (before, after) == (6, 5)
    nmos = lines[1].split()
    assert nmos[:6] == ["X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    parameters = dict(field.split("=") for field in nmos[6:])
    # The drain of X0 is Y, and X1 has Y on its source side, so its source area joins ad
    assert float(parameters["ad"]) == pytest.approx(0.38e-12)
    assert float(parameters["as"]) == pytest.approx(0.53e-12)
    assert float(parameters["pd"]) == pytest.approx(2.38e-6)
    assert float(parameters["ps"]) == pytest.approx(3.53e-6)
    assert parameters["w"] == "2u"
    assert parameters["m"] == "2"
    assert "ng" not in parameters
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


# Kit model check: the folded stage against Magic's fingers at slow_cold with every terminal at
# half of 1.08 V, gate and drain capacitance from .ac at 1 GHz and the DC current of each device
KIT_DECK = """* finger fold against Magic's fingers
.lib {models}/cornerMOSlv.lib mos_ss
.temp -40
{netlist}
VDD VDD 0 1.08
VSS VSS 0 0
VIN IN 0 dc 0.54 ac {gate_ac}
VOUT OUT 0 dc 0.54 ac {drain_ac}
XS IN OUT VDD VSS stage
.control
set num_threads=1
op
print i(vdd) i(vss)
ac lin 1 1e9 1e9
let c_in = -imag(i(vin))/(2*pi*1e9)
let c_out = -imag(i(vout))/(2*pi*1e9)
print c_in c_out
.endc
.end
"""


def kit_figures(netlist, folder, drive):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {pdk / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    deck = folder / f"{drive}.sp"
    deck.write_text(KIT_DECK.format(models=pdk / "models", netlist=netlist,
                                    gate_ac=1 if drive == "gate" else 0,
                                    drain_ac=1 if drive == "drain" else 0))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(i\(vdd\)|i\(vss\)|c_in|c_out) = (\S+)$", result.stdout, re.M))
    assert set(figures) == {"i(vdd)", "i(vss)", "c_in", "c_out"}, result.stdout
    return {name: float(text) for name, text in figures.items()}


@pytest.mark.parametrize("drive, figure", [("gate", "c_in"), ("drain", "c_out")])
def test_folded_fingers_keep_the_kit_capacitance(tmp_path, drive, figure):
    magic = (CASES / "fingers_chain.spice").read_text()
    folded, before, after = merge_fingers(magic.splitlines(keepends=True))
    assert (before, after) == (8, 2)
    (tmp_path / "magic").mkdir()
    (tmp_path / "folded").mkdir()
    reference = kit_figures(magic, tmp_path / "magic", drive)
    figures = kit_figures("".join(folded), tmp_path / "folded", drive)
    assert reference[figure] > 5e-15
    assert figures[figure] == pytest.approx(reference[figure], rel=1e-3)
    for current in ("i(vdd)", "i(vss)"):
        assert abs(reference[current]) > 1e-6
        assert figures[current] == pytest.approx(reference[current], rel=1e-3)
