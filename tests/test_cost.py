"""The netlist variants of the bench-cost study: parasitics added to every net, and the varactor's fingers apart."""

import pytest

from howspark import netlist
from howspark.sizing import cost, pulser, schematics

SMALL = """* two devices
.subckt uwb_pulser vdd vss a b
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
R1 b c 1k
.ends
"""


def test_every_loaded_net_and_each_pair_at_a_device_by_hand():
    text = cost.with_parasitics(SMALL, ground=2e-15, coupling=0.5e-15)
    cell = netlist.subckt(text, "uwb_pulser")
    added = {item.name: (item.nets, item.params["value"]) for item in cell.instances if item.name.startswith("Cp")}
    # nets a, b and c; the pairs a-b (at XM1) and b-c (at R1); vss is not loaded
    assert added == {"Cpg0": (("a", "vss"), "2e-15"), "Cpg1": (("b", "vss"), "2e-15"),
                     "Cpg2": (("c", "vss"), "2e-15"),
                     "Cpc0": (("a", "b"), "5e-16"), "Cpc1": (("b", "c"), "5e-16")}
    assert text.rstrip().endswith(".ends")


def test_the_written_pulser_gains_a_capacitor_on_every_net():
    text = schematics.spice(pulser.schematic(pulser.CHOSEN))
    loaded = cost.with_parasitics(text)
    before, after = netlist.subckt(text, "uwb_pulser"), netlist.subckt(loaded, "uwb_pulser")
    grounded = {item.nets[0] for item in after.instances if item.name.startswith("Cpg")}
    assert grounded == set(cost.nets(before))
    assert {"ta", "tb", "tail", "outp", "outn", "vtune"} <= grounded
    assert len(after.instances) > len(before.instances) + len(grounded)


def test_fingers_apart_gives_58_instances_a_side():
    text = cost.fingers_apart(schematics.spice(pulser.schematic(pulser.CHOSEN)))
    groups = netlist.parallel(netlist.subckt(text, "uwb_pulser"))
    assert sorted(len(group) for group in groups) == [58, 58]


@pytest.mark.parametrize("text, message", [("", "no .subckt uwb_pulser"),
                                           (".subckt uwb_pulser vdd vss\n.ends\n", "no net to load"),
                                           (SMALL.replace(".ends\n", ""), "no .ends")])
def test_missing_or_garbled_netlist_fails(text, message):
    with pytest.raises(cost.CostError, match=message):
        cost.with_parasitics(text)


def test_netlist_without_the_varactor_lines_fails():
    with pytest.raises(cost.CostError, match="0 varactor lines"):
        cost.fingers_apart(SMALL)


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no netlist variant 'layout'"):
        cost.write(tmp_path, "layout")
