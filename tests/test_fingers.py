"""A device's fingers merged into one instance: our writers, the refusal of a netlist that holds
them one by one, and the merged varactor against its separate fingers in a second simulation."""

from pathlib import Path

import pytest

from howspark import netlist, rfextract, sim
from howspark.extract import ExtractError
from howspark.sizing import cost, pulse

ROOT = Path(__file__).resolve().parents[1]
def built(*parts):
    path = ROOT.joinpath("build", *parts)
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make` writes it")
    return path


@pytest.mark.parametrize("parts, cell", [(("rf", "varactor.spice"), "varactor"), (("rf", "mos_cap.spice"), "mos_cap"),
                                         (("spice", "uwb_pulser.spice"), "uwb_pulser")])
def test_our_netlists_hold_each_device_once(parts, cell):
    text = built(*parts).read_text()
    assert netlist.parallel(netlist.subckt(text, cell)) == []
    netlist.refuse_parallel(text, cell)


def test_varactor_as_separate_fingers_fails(tmp_path):
    text = cost.fingers_apart(built("spice", "uwb_pulser.spice").read_text())
    with pytest.raises(netlist.NetlistError, match=r"uwb_pulser holds 58 parallel sg13_lv_pmos instances "
                                                   r"\(XMVA_0, XMVA_1, XMVA_2, XMVA_3, \.\.\.\)"):
        netlist.refuse_parallel(text, "uwb_pulser")
    path = tmp_path / "uwb_pulser.spice"
    path.write_text(text)
    with pytest.raises(pulse.PulseError, match="58 parallel"):
        pulse.merged(path)


def test_two_fingers_are_enough_to_fail():
    text = ".subckt uwb_pulser a b\nX1 a b a a sg13_lv_pmos w=2u l=0.2u ad=1p\nX2 a b a a sg13_lv_pmos w=2u l=0.2u\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="2 parallel"):
        netlist.refuse_parallel(text, "uwb_pulser")


@pytest.mark.parametrize("second", ["X2 a b a a sg13_lv_pmos w=3u l=0.2u", "X2 a c a a sg13_lv_pmos w=2u l=0.2u",
                                    "X2 a b a a sg13_lv_nmos w=2u l=0.2u"])
def test_devices_of_other_sizes_nets_or_models_are_not_fingers(second):
    for order in ((0, 1), (1, 0)):
        lines = ["X1 a b a a sg13_lv_pmos w=2u l=0.2u", second]
        text = ".subckt uwb_pulser a b c\n" + "\n".join(lines[index] for index in order) + "\n.ends\n"
        assert netlist.parallel(netlist.subckt(text, "uwb_pulser")) == []


@pytest.mark.parametrize("text", ["", ".subckt other a\n.ends\n", ".subckt uwb_pulser a\nX1 a sg13\n"])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(netlist.NetlistError):
        netlist.refuse_parallel(text, "uwb_pulser")
    path = tmp_path / "uwb_pulser.spice"
    path.write_text(text)
    with pytest.raises(pulse.PulseError):
        pulse.merged(path)
    with pytest.raises(pulse.PulseError, match="no such file|cannot read"):
        pulse.merged(tmp_path / "missing.spice")


# the merge of our RF writer

MAGIC = """.subckt mos_cap G W
X0 W G W W sg13_lv_pmos ad=0.4p pd=2.4u as=3p ps=20u w=2u l=1u
X1 W G W W sg13_lv_pmos ad=0.4p pd=2.4u as=0 ps=0 w=2u l=1u
X2 W G W W sg13_lv_pmos ad=0.2p pd=1.2u as=0 ps=0 w=1u l=1u
X3 W G W W sg13_lv_pmos ad=0.4p pd=2.4u as=1p ps=10u w=2u l=1u
.ends
"""


def test_merge_keeps_each_size_apart_and_spreads_the_areas():
    for order in (MAGIC, "\n".join(reversed(MAGIC.splitlines()[1:-1]))):
        text = order if order.startswith(".subckt") else ".subckt mos_cap G W\n" + order + "\n.ends\n"
        merged = {device.finger_width: device for device in rfextract.merge(rfextract.mos_devices(text, "magic"))}
        assert sorted(merged) == [1.0, 2.0]
        two = dict(word.split("=") for word in merged[2.0].words)
        assert (two["w"], two["ng"], two["m"]) == ("2u", "1", "3")
        assert float(two["as"]) == pytest.approx(4e-12 / 3) and float(two["ps"]) == pytest.approx(30e-6 / 3)
        assert merged[2.0].fingers == 3 and merged[1.0].fingers == 1


def test_merge_of_a_merged_device_fails():
    text = MAGIC.replace("w=1u l=1u", "w=1u l=1u m=2")
    with pytest.raises(ExtractError, match="X2 has m=2"):
        rfextract.merge(rfextract.mos_devices(text, "magic"))


# the merged varactor against its separate fingers, and against the summed-width form (a second simulation)

def test_merged_varactor_matches_its_fingers_at_8_ghz(tmp_path):
    built("rf", "varactor.spice")
    found = cost.varactor_figures(tmp_path)
    merged, apart, summed = (found[form] for form in cost.FORMS)
    for figure in ("cap_vt0_ff", "cap_vt12_ff", "q_vt0", "q_min"):
        assert merged[figure] == pytest.approx(apart[figure], rel=0.005)
    # one instance of summed width with ng = fingers is another device on the kit's model
    assert summed["cap_vt0_ff"] < 0.85 * merged["cap_vt0_ff"]
    assert summed["q_vt0"] < 0.5 * merged["q_vt0"]


def test_varactor_forms_of_the_written_netlist():
    forms = cost.varactor_forms(built("rf", "varactor.spice").read_text())
    apart = netlist.subckt(forms["fingers apart"], "varactor")
    assert [len(group) for group in netlist.parallel(apart)] == [40]
    summed = [line for line in forms["summed width, ng = fingers"].splitlines() if line.startswith("X")]
    assert len(summed) == 1 and " w=80u l=0.2u ng=40 m=1 " in summed[0]


@pytest.mark.parametrize("text, message", [("", "0 device lines"),
                                           ("X0 W G W W sg13_lv_pmos w=2u l=0.2u ng=1 m=1 ad=1 as=1 pd=1 ps=1\n", "m above 1"),
                                           ("X0 W G W W sg13_lv_pmos w=2u l=0.2u ng=1 m=x\n", "cannot read")])
def test_varactor_forms_of_a_garbled_netlist_fail(text, message):
    with pytest.raises(cost.CostError, match=message):
        cost.varactor_forms(text)
