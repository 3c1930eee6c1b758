"""Joining parallel fingers of the extracted pump"""

import pytest

from towlok import extraction
from towlok.oscillator import spice_number

NETLIST = """* cp, extracted by Magic
.subckt cell a b c vss
X0 a g c vss sg13_lv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=1u l=0.5u pre_layout=0
X1 c g a vss sg13_lv_nmos ad=0.6p pd=3u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X5 a g c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X3 a g c vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
X4 a c vss rppd l=10u w=0.5u
Cw0 a b 1.5e-15
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        match = extraction.MOS.match(line)
        if match:
            name, drain, gate, source, bulk, model, rest = match.groups()
            found[name] = (drain, gate, source, extraction.parameters(rest))
    return found


def junctions(text, net):
    area = 0.0
    for drain, _, source, values in devices(text).values():
        count = int(values.get("m", "1"))
        if drain == net:
            area += spice_number(values["ad"]) * count
        if source == net:
            area += spice_number(values["as"]) * count
    return area


def test_parallel_fingers_join_with_their_junctions():
    merged = extraction.merge(NETLIST)
    found = devices(merged)
    assert sorted(found) == ["X0", "X2", "X3", "X5"]
    assert found["X0"][3]["m"] == "2"
    assert [found[name][3]["m"] for name in ("X2", "X3", "X5")] == ["1", "1", "1"]
    for net in ("a", "c"):
        assert junctions(merged, net) == pytest.approx(junctions(NETLIST, net), rel=1e-9)
    assert junctions(merged, "a") == pytest.approx(1.2e-12, rel=1e-9)
    assert junctions(merged, "c") == pytest.approx(1.8e-12, rel=1e-9)


def test_other_lines_are_kept():
    merged = extraction.merge(NETLIST)
    assert "X4 a c vss rppd l=10u w=0.5u" in merged
    assert "Cw0 a b 1.5e-15" in merged
    assert merged.splitlines()[0] == "* cp, extracted by Magic"
    assert merged.rstrip().splitlines()[-1] == ".ends cell"


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        extraction.merge("X0 a g c vss sg13_lv_nmos ad=0.2p pd w=1u l=0.5u\n")
    with pytest.raises(ValueError):
        extraction.merge("X0 a g c vss sg13_lv_nmos w=1u l=0.5u m=2\n")


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nCw0 a vss 1f\n.ends cell\n")
    with pytest.raises(SystemExit):
        extraction.main(str(source), str(tmp_path / "out.spice"))
