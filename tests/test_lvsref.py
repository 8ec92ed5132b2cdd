import pytest

from layout.lvsref import lvs_reference

MACRO = """\
.subckt top A B VSS
XLEAF A B VSS leaf
CWA A VSS {cw_route}
cwb B VSS 3f
XDEC A VSS cap_cmim w=10u l=10u
.ends top
"""


def test_estimates_go_and_devices_stay():
    kept, dropped = lvs_reference(MACRO.splitlines(keepends=True))
    assert dropped == ["CWA", "cwb"]
    assert "".join(kept) == ".subckt top A B VSS\nXLEAF A B VSS leaf\nXDEC A VSS cap_cmim w=10u l=10u\n.ends top\n"


def test_comments_and_params_are_kept():
    kept, _ = lvs_reference(["* Cwire note\n", ".param cw_route=6f\n", "C1 A 0 1f\n"])
    assert kept == ["* Cwire note\n", ".param cw_route=6f\n"]


@pytest.mark.parametrize("element", ["R1 A B 10", "V1 A 0 1", "L1 A B 1n", "E1 A 0 B 0 2"])
def test_other_ideal_elements_are_refused(element):
    with pytest.raises(ValueError, match="ideal element"):
        lvs_reference(["XLEAF A B leaf\n", "C1 A 0 1f\n", element + "\n"])


def test_netlist_without_estimates_is_refused():
    with pytest.raises(ValueError, match="no wire-load estimate"):
        lvs_reference(["XLEAF A B leaf\n"])
