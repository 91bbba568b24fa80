"""The shared netlist reader on elements it must refuse."""

from pathlib import Path

import pytest

from howspark import netlist

CASES = Path(__file__).resolve().parent / "cases"


def test_element_with_two_nets_and_no_value_fails():
    text = (CASES / "netlist_no_value.spice").read_text()
    with pytest.raises(netlist.NetlistError, match=r"'C1 ta tb' has two nets and no value"):
        netlist.subckts(text, "netlist_no_value.spice")


@pytest.mark.parametrize("line", ["C1 ta tb 5f", "R2 ta tb rppd w=1u l=2u", "V1 a 0 dc 0"])
def test_elements_with_a_value_or_model_are_read(line):
    found = netlist.instance(line, "netlist")
    assert found.nets == tuple(line.split()[1:3])
    assert found.params["value"] == line.split()[3]
