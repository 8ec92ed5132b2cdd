import pytest

from layout.routecaps import main, route_caps

EXT = """\
tech ihp-sg13g2
scale 1000 2 0.5
node "A" 0 500 0 0 m3 0 0
node "A" 0 100 10 0 m3 0 0
node "B" 0 250 0 0 m3 0 0
node "a_1_2#" 0 40 0 0 m1 0 0
cap "A" "B" 300
cap "a_1_2#" "A" 50
cap "B" "VSS" 20
"""


def test_known_answer_in_femtofarads():
    table, between = route_caps(EXT.splitlines(), ["A", "B"])
    # cscale 2: 600 units to ground are 1.2 fF, the 50 units to an unnamed net 0.1 fF
    assert table["A"] == pytest.approx((1.2, 0.1))
    assert table["B"] == pytest.approx((0.5, 0.04))
    assert between == {("A", "B"): pytest.approx(0.6)}


def test_nets_in_either_order_give_the_same_pair():
    _, forward = route_caps(EXT.splitlines(), ["A", "B"])
    _, backward = route_caps(EXT.splitlines(), ["B", "A"])
    assert forward == backward


def test_missing_net_fails():
    with pytest.raises(ValueError, match="no node for C"):
        route_caps(EXT.splitlines(), ["A", "C"])


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 4"):
        route_caps(EXT.replace('node "A" 0 100', 'node "A" 0 x1').splitlines(), ["A"])


def test_file_without_scale_fails():
    with pytest.raises(ValueError, match="no scale line"):
        route_caps([line for line in EXT.splitlines() if not line.startswith("scale")], ["A"])


def test_nets_named_on_the_command_line(tmp_path, capsys):
    path = tmp_path / "top.ext"
    path.write_text(EXT)
    main(["routecaps.py", str(path), "A", "B"])
    printed = capsys.readouterr().out
    assert "| A | 1.20 | 0.10 |" in printed
    assert "| A to B | | 0.60 |" in printed
    assert "RFP" not in printed
