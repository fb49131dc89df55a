import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import decouple  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "decouple_cdac.spice"


def lines_of(text):
    return [line.split() for line in text.split("\n") if line.strip()]


def capacitance(rows, net):
    return sum(decouple.farads(row[3]) for row in rows if row[0][0] in "cC" and net in row[1:3])


def test_parallel_fingers_merge_with_their_junctions_on_the_right_side():
    rows = lines_of(decouple.decouple(CASE.read_text(), "cdac"))
    fets = [row for row in rows if row[0][0] in "xX" and "fet" in row[5]]
    assert len(fets) == 2
    merged = next(row for row in fets if "l=0.35" in row)
    sizes = dict(word.split("=") for word in merged[6:])
    assert float(sizes["w"]) == pytest.approx(12)
    # X1 is drawn the other way round, so its 1.74 um2 source junction sits on bp8 as X0's drain does
    assert merged[1] == "bp8"
    assert float(sizes["ad"]) == pytest.approx(3.48)
    assert float(sizes["as"]) == pytest.approx(1.74)
    assert float(sizes["pd"]) == pytest.approx(25.16)


def test_couplings_off_the_signal_path_go_to_ground_and_every_net_keeps_its_capacitance():
    before = lines_of(CASE.read_text())
    after = lines_of(decouple.decouple(CASE.read_text(), "cdac"))
    for net in ("xbit8_cmon", "xbit8_rpb", "TOP", "bp8"):
        assert capacitance(after, net) == pytest.approx(capacitance(before, net), rel=1e-5)
    coupled = {frozenset(row[1:3]) for row in after if row[0][0] in "cC"}
    assert frozenset(("xbit8_cmon", "xbit8_rpb")) not in coupled
    assert frozenset(("xbit8_cmon", "VSS")) in coupled
    assert frozenset(("TOP", "xbit8_rpb")) in coupled
    assert frozenset(("bp8", "xbit8_cmon")) in coupled
    assert frozenset(("BOOT", "VIN")) in coupled
    assert frozenset(("BOOT", "xbit8_rpb")) not in coupled
    assert capacitance(after, "BOOT") == pytest.approx(21.2e-15, rel=1e-5)


def test_mim_units_of_one_size_on_the_same_nets_merge_and_shorted_dummies_go():
    rows = lines_of(decouple.decouple(CASE.read_text(), "cdac"))
    mims = {(row[1], row[2], row[4], row[5]): row[6:] for row in rows if row[0][0] in "xX" and "cap_mim" in row[3]}
    # X3 and X5 merge, with mult beside m so that the kit draws the mismatch of two units; X6 has another size
    # and X7 its plates the other way round, so both stay apart
    assert mims == {("TOP", "bp8", "l=3", "w=3"): ["m=2", "mult=2"], ("TOP", "bp8", "l=3.14", "w=3.14"): ["m=1", "mult=1"],
                    ("bp8", "TOP", "l=3", "w=3"): ["m=1", "mult=1"]}


def test_a_missing_cell_or_a_garbled_capacitor_fails():
    with pytest.raises(decouple.NetlistError):
        decouple.decouple(CASE.read_text(), "preamp")
    with pytest.raises(decouple.NetlistError):
        decouple.decouple(CASE.read_text().replace("2.0f", "two"), "cdac")
    with pytest.raises(decouple.NetlistError):
        decouple.decouple(CASE.read_text().replace(".ends", ""), "cdac")
    with pytest.raises(decouple.NetlistError):
        decouple.decouple(CASE.read_text().replace("X5 TOP bp8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                                   "X5 TOP bp8 sky130_fd_pr__cap_mim_m3_1 l=3"), "cdac")
