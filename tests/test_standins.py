"""Stand-in selection for bring-up."""

import pytest

from towlok import standins

LIBRARY = """* two cells
.subckt bias en vdd vss
rbias en vss 1k
.ends bias

.subckt VCO vctrl outp outn vdd vss
rvco outp outn 10
.ends VCO
"""


def test_only_the_named_cells_are_kept_in_order():
    text = standins.select(["vco"], LIBRARY)
    assert ".subckt VCO" in text and ".ends VCO" in text
    assert "bias" not in text
    both = standins.select(["VCO", "bias"], LIBRARY)
    assert both.index(".subckt VCO") < both.index(".subckt bias")


def test_unknown_or_repeated_names_fail():
    with pytest.raises(standins.StandinError):
        standins.select(["bias", "cp"], LIBRARY)
    with pytest.raises(standins.StandinError):
        standins.select(["bias", "BIAS"], LIBRARY)


def test_the_list_from_the_command_line():
    assert standins.parse("") == []
    assert standins.parse("bias,pfd, cp,") == ["bias", "pfd", "cp"]


def test_every_cell_of_the_loop_has_a_stand_in_except_the_filter():
    cells = ["bias", "pfd", "cp", "vco", "div2", "div8", "div4", "drv"]
    text = standins.select(cells)
    assert text.count(".subckt") == len(cells)
    with pytest.raises(standins.StandinError):
        standins.select(["lf"])
