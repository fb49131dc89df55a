import os
import re
from pathlib import Path

import numpy as np
import pytest

from tavac import deck, model
from tavac.model import ModelError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def test_weights_of_an_ideal_array():
    weights = model.weights_from_residues(np.ones(9))
    assert list(weights) == [1, 2, 4, 8, 16, 32, 64, 128, 256]
    assert model.array_lsb(weights) == pytest.approx(1.0)
    assert model.weight_error_lsb(np.full(9, 1.9e-3)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("heavy, light, expected", [
    (4, 6, 0.40280),   # bit 4 a quarter LSB heavy, bit 6 0.4 light, one LSB 1.00469: the light one is the worst
    (6, 4, 0.39360),   # the same two the other way round, one LSB 0.98945
])
def test_worst_residue_in_either_order(heavy, light, expected):
    residues = np.ones(9)
    residues[heavy] += 0.25
    residues[light] -= 0.4
    assert model.weight_error_lsb(residues) == pytest.approx(expected, abs=1e-4)
    assert model.weight_error_lsb(-0.5 * residues) == pytest.approx(expected, abs=1e-4)


def test_worst_residue_of_either_sign():
    residues = np.ones(9)
    residues[4] += 0.4
    residues[6] -= 0.25
    error = model.weight_error_lsb(residues)
    lsb = model.array_lsb(model.weights_from_residues(residues))
    assert error == pytest.approx(1.4 / lsb - 1, abs=1e-9)
    assert 0.38 < error < 0.41


def test_weights_of_a_log():
    residues, weights, gain = model.read_weights((CASES / "cdac_weights.log").read_text())
    assert residues[8] == pytest.approx(1.86815e-3)
    assert weights[8] == pytest.approx(0.457849)
    assert weights[0] == pytest.approx(1.78316e-3)
    assert gain == pytest.approx(0.760092)
    assert model.weight_error_lsb(residues) == pytest.approx(0.04465, abs=1e-4)


def weight_line(log, bit):
    return next(line for line in log.split("\n") if line.startswith(f"weight{bit}_v"))


def test_a_missing_weight_fails():
    log = (CASES / "cdac_weights.log").read_text()
    with pytest.raises(ModelError, match="no weight3_v"):
        model.read_weights(log.replace(weight_line(log, 3), ""))
    line = next(line for line in log.split("\n") if line.startswith("attenuation"))
    with pytest.raises(ModelError, match="no attenuation"):
        model.read_weights(log.replace(line, ""))


@pytest.mark.parametrize("garbled", ["weight3_v = ", "weight3_v = nan", "weight3_v = 14.27 mV",
                                     "weight3_v = 0.0152653", "weight3_v = -0.0142653", "weight3_v = 0.00713264"])
def test_a_garbled_weight_fails(garbled):
    log = (CASES / "cdac_weights.log").read_text()
    with pytest.raises(ModelError, match="weight3_v"):
        model.read_weights(log.replace(weight_line(log, 3), garbled))


def test_a_simulated_side_converts_as_its_own_capacitors():
    array = model.ideal_array(node_parasitic=3e-15)
    weights = (model.VREFP - model.VREFN) * array.bits[::-1]
    side = model.simulated_side(weights, array.gain, array)
    volts = np.linspace(-1.1, 1.1, 301)
    assert np.array_equal(model.convert(side, side, volts), model.convert(array, array, volts))


def test_mismatch_scales_simulated_weights_as_it_scales_the_array():
    array = model.ideal_array()
    side = model.simulated_side((model.VREFP - model.VREFN) * 1.01 * array.bits[::-1], 0.9 * array.gain, array)
    drawn = side.drawn(np.random.default_rng(4), 0.0047, 2e-15)
    reference = array.drawn(np.random.default_rng(4), 0.0047, 2e-15)
    assert drawn.bits == pytest.approx(1.01 * reference.bits, rel=1e-12)
    assert drawn.gain == pytest.approx(0.9 * reference.gain, rel=1e-12)
    assert drawn.capacitance == pytest.approx(reference.capacitance, rel=1e-12)
    assert not np.allclose(drawn.bits, side.bits, rtol=1e-4)


def kit_cells(names):
    text = (PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    return "\n".join(re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)[0] for name in names)


def tt_header():
    combined = PDK / "libs.tech" / "combined"
    models = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
              "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in models]
    lines += [f".include {combined}/corners/tt.spice", f".include {combined}/corners/tt/specialized_cells.spice",
              f".include {combined}/rescap/res_typical__cap_typical.spice",
              f".include {combined}/rescap/res_typical__cap_typical__lin.spice",
              ".option reltol=1e-4", ".temp 27",
              ".param vdd=1.8", ".param vrefp=1.5", ".param vrefn=0.3", ".param vcm=0.9"]
    return "\n".join(lines) + "\n"


def test_extra_capacitance_on_lsbtop_moves_the_32_code_carry(tmp_path, monkeypatch):
    # the deck on a linear cdac of 20 fF units whose bridge absorbs no parasitic, with 5 fF more on LSBTOP
    unit, extra = 20e-15, 5e-15
    cdac = (CASES / "cdac_linear.spice").read_text().replace("unit=20f extra=0", "unit=20f extra=5f")
    cells = [kit_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]), cdac]
    cells += [(ROOT / "cells" / f"{name}.spice").read_text() for name in ("sampler", "preamp", "latch", "bias")]
    (tmp_path / "header.spice").write_text(tt_header())
    (tmp_path / "cells.spice").write_text("\n".join(cells))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    residues, weights, gain = model.cdac_weights(tmp_path)

    # the same network solved by hand; the top plate's own load cancels out of a residue in LSB
    array = model.Array(msb=unit * np.array([16, 8, 4, 2, 1.0]), lsb=unit * np.array([8, 4, 2, 1.0]),
                        termination=unit, bridge=16 * unit / 15, top_parasitic=150e-15, node_parasitic=extra)
    bits = array.bits[::-1]
    expected = np.array([bits[0]] + [bits[bit] - bits[:bit].sum() for bit in range(1, 9)])
    expected_lsb = expected / model.array_lsb(model.weights_from_residues(expected)) - 1
    measured_lsb = residues / model.array_lsb(weights) - 1
    assert 0.15 < expected_lsb[4] < 0.3
    assert measured_lsb[4] == pytest.approx(expected_lsb[4], rel=0.02)
    assert measured_lsb[8] == pytest.approx(expected_lsb[8], abs=0.005)
    assert measured_lsb[3] == pytest.approx(expected_lsb[3], abs=0.005)
    assert model.weight_error_lsb(residues) == pytest.approx(expected_lsb[4], rel=0.02)
    assert gain == pytest.approx(model.array_lsb(weights) * 512 / (model.VREFP - model.VREFN), rel=1e-3)

    # the top segment's carries, and the p side's termination, as heavy as bit 0 behind the same bridge
    log = (tmp_path / "cdac_weights.log").read_text()
    carries = expected[4:] / model.array_lsb(model.weights_from_residues(expected))
    assert deck.value(log, "carry_spread_lsb") == pytest.approx(carries.max() - carries.min(), abs=0.01)
    assert deck.value(log, "carry_mean_lsb") == pytest.approx(carries.mean(), abs=0.005)
    assert deck.value(log, "termination_ratio_hit") == pytest.approx(0.5, abs=0.005)
    assert deck.value(log, "termination_ratio_lot") == pytest.approx(0.5, abs=0.005)
    assert deck.value(log, "termination_hit_v") == pytest.approx(residues[0] / 2, rel=0.01)
    assert deck.value(log, "termination_lot_v") == pytest.approx(-residues[0] / 2, rel=0.01)
    # the preamp pair couples about a tenth of the TOPP step into TOPN
    assert deck.value(log, "termination_topn_lsb") < 0.1


def test_the_weighed_gain_is_the_array_gain_and_scales_with_the_weights():
    array = model.ideal_array(node_parasitic=3e-15)
    weights = (model.VREFP - model.VREFN) * array.bits[::-1]
    # the ideal array's termination weighs as much as bit 0 at the top, as the deck assumes
    assert model.weighed_gain(weights) == pytest.approx(array.gain, rel=1e-9)
    assert model.weighed_gain(2 * weights) == pytest.approx(2 * array.gain, rel=1e-9)
