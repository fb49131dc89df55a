import dataclasses
from pathlib import Path

import numpy as np
import pytest

from tavac import model
from tavac.measure import LSB
from tavac.model import ModelError

CASES = Path(__file__).parent / "cases"


def quantised_sine(noise_lsb=0.0, seed=3):
    volts = model.sine_input()
    codes = volts / LSB + 512
    if noise_lsb:
        codes = codes + noise_lsb * np.random.default_rng(seed).standard_normal(codes.shape)
    return codes


def test_sndr_of_a_sine_with_known_noise():
    amplitude = 512 * 10 ** (-1 / 20)
    expected = 10 * np.log10(amplitude**2 / 2)
    assert model.sndr_db(quantised_sine(1.0)) == pytest.approx(expected, abs=0.2)
    assert model.sndr_db(quantised_sine(2.0)) == pytest.approx(expected - 6.02, abs=0.2)


def test_sndr_of_an_ideal_ten_bit_quantiser():
    codes = np.floor(quantised_sine())
    assert model.sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_a_truncated_record_is_refused():
    with pytest.raises(ModelError, match="samples"):
        model.sndr_db(quantised_sine(1.0)[:-100])
    with pytest.raises(ModelError, match="phases"):
        model.sndr_db(quantised_sine(1.0), cycles=128)


def test_a_swapped_bit_weight_fails_the_sndr_row():
    good = model.ideal_array()
    swapped = model.ideal_array()
    swapped.msb[[1, 2]] = swapped.msb[[2, 1]]
    vin = model.sine_input()
    assert model.sndr_db(model.convert(good, good, vin) / 4) > 60
    assert model.sndr_db(model.convert(swapped, swapped, vin) / 4) < 58


def test_codes_of_known_inputs():
    array = model.ideal_array()
    volts = np.array([0.5, -0.5, 1.5, 460.5, -460.5]) * LSB
    assert list(model.convert(array, array, volts)) == [2048, 2044, 2052, 4 * 972, 4 * 51]


def test_repeats_add_quarter_steps_only_near_the_last_threshold():
    array = model.ideal_array()
    on_threshold = np.full(4000, 1.0 * LSB)
    codes = model.convert(array, array, on_threshold, np.random.default_rng(5), noise_lsb=0.15, temperature=300)
    assert 2046 < codes.mean() < 2054
    assert set(np.unique(codes)) <= {2044, 2045, 2046, 2047, 2048, 2049, 2050, 2051, 2052}
    single = model.convert(array, array, on_threshold, np.random.default_rng(5), noise_lsb=0.15, temperature=300, repeats=False)
    assert set(np.unique(single)) <= {2044, 2048, 2052}


def test_read_array_of_a_split_netlist():
    array = model.read_array((CASES / "cdac_split.spice").read_text(), 2e-15, 0.15)
    unit = 2e-15 * 3.15**2
    assert array.msb / unit == pytest.approx([16, 8, 4, 2, 1])
    assert array.lsb / unit == pytest.approx([8, 4, 2, 1])
    assert array.termination / unit == pytest.approx(1)
    assert array.bridge == pytest.approx(2e-15 * 3.25**2)
    assert array.top_parasitic == pytest.approx(8e-15)
    assert array.node_parasitic == pytest.approx(5e-15)
    weights, _, _ = array.weights()
    assert weights[0] / weights[4] == pytest.approx(16, rel=1e-6)
    assert weights[4] / weights[5] == pytest.approx(2, rel=0.02)


def test_read_array_refuses_a_short_array():
    text = (CASES / "cdac_split.spice").read_text().replace("xc4 TOP b4", "xc4 lsb b4")
    with pytest.raises(ModelError):
        model.read_array(text, 2e-15, 0.15)
    with pytest.raises(ModelError, match="no subcircuit"):
        model.read_array("* empty\n", 2e-15, 0.15)


def test_averaging_gain_grows_with_comparator_noise():
    array = model.ideal_array(node_parasitic=0.0)
    gains = []
    for noise in (0.07, 0.10, 0.15, 0.25):
        averaged = model.lowest_sndr(array, noise, 358.0, 0.0047, 2e-15, draws=5)
        single = model.lowest_sndr(array, noise, 358.0, 0.0047, 2e-15, repeats=False, draws=5)
        gains.append(averaged - single)
    assert gains[0] < gains[-1]
    assert gains[0] < 1.0
    assert gains[-1] > 1.2


def mean_code_shift(offset, array):
    volts = (np.arange(-3200, 3200) + 0.5) / 8 * LSB
    return (model.convert(array, array, volts, offset=offset) - model.convert(array, array, volts)).mean() / 4


def test_comparator_offset_shifts_the_code_by_its_input_referred_value():
    array = dataclasses.replace(model.ideal_array(), top_parasitic=250e-15)
    top_lsb = LSB * model.attenuation(array, array)
    assert 0.6 < model.attenuation(array, array) < 0.75
    assert mean_code_shift(1.5 * top_lsb, array) == pytest.approx(-1.5, abs=0.05)
    assert mean_code_shift(-1.5 * top_lsb, array) == pytest.approx(1.5, abs=0.05)
    assert mean_code_shift(0.3 * top_lsb, array) == pytest.approx(-0.3, abs=0.05)


def test_static_line_of_an_ideal_column():
    array = model.ideal_array()
    offset_lsb, gain_pct = model.static_line(array, array)
    assert offset_lsb == pytest.approx(0, abs=1e-3)
    assert gain_pct == pytest.approx(0, abs=1e-3)


def test_static_line_with_known_offset_and_gain_error(monkeypatch):
    array = model.ideal_array()
    # references 1% apart wider make every DAC step 1% larger, so codes come out 1% small
    monkeypatch.setattr(model, "VREFP", model.VREFP + 0.006)
    monkeypatch.setattr(model, "VREFN", model.VREFN - 0.006)
    offset_lsb, gain_pct = model.static_line(array, array, offset=2.5 * LSB)
    assert offset_lsb == pytest.approx(-2.5, abs=0.02)
    assert gain_pct == pytest.approx(100 * (1 / 1.01 - 1), abs=0.005)
    offset_lsb, _ = model.static_line(array, array, offset=-2.5 * LSB)
    assert offset_lsb == pytest.approx(2.5, abs=0.02)


def test_column_spread_finds_the_worst_column_in_either_order():
    array = model.ideal_array()
    for offsets in ([1.0 * LSB, -3.0 * LSB], [-3.0 * LSB, 1.0 * LSB], [3.0 * LSB, -1.0 * LSB]):
        offset_lsb, gain_pct = model.column_spread(array, 0.0, 2e-15, offsets)
        assert offset_lsb == pytest.approx(-np.array(offsets) / LSB, abs=0.02)
        assert model.largest(offset_lsb) == pytest.approx(3.0, abs=0.02)
        assert model.largest(gain_pct) == pytest.approx(0, abs=1e-3)
    assert model.largest([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert model.largest([-0.2, 0.7, -0.5]) == pytest.approx(0.7)


def test_column_spread_of_drawn_capacitors():
    array = model.ideal_array()
    offset_lsb, gain_pct = model.column_spread(array, 0.0047, 2e-15, np.zeros(8))
    assert offset_lsb.shape == gain_pct.shape == (8,)
    assert 0 < np.abs(gain_pct).max() < 1
    assert np.abs(offset_lsb).max() < 0.5


def test_offset_draws_follow_mean_and_sigma():
    offsets = model.offset_draws(0.4e-3, 2.0e-3, 4000)
    assert offsets.mean() == pytest.approx(0.4e-3, abs=0.1e-3)
    assert offsets.std() == pytest.approx(2.0e-3, rel=0.05)
    assert np.array_equal(offsets, model.offset_draws(0.4e-3, 2.0e-3, 4000))


def test_sndr_draws_need_an_offset_each():
    with pytest.raises(ModelError, match="offsets"):
        model.lowest_sndr(model.ideal_array(), 0.1, 300.0, 0.0047, 2e-15, draws=3, offsets=[0.0, 0.0])


def test_offset_figure_of_a_log():
    log = (CASES / "comparator_offset.log").read_text()
    assert model.offset_figure(log) == pytest.approx(-3.68177)


def test_a_missing_or_garbled_offset_fails():
    log = (CASES / "comparator_offset.log").read_text()
    line = next(line for line in log.split("\n") if line.startswith("offset_mv"))
    with pytest.raises(ModelError, match="no offset_mv"):
        model.offset_figure(log.replace(line, ""))
    for garbled in ("offset_mv = failed", "offset_mv = ", "offset_mv = nan", "offset_mv = 0.8 mV"):
        with pytest.raises(ModelError, match="offset_mv"):
            model.offset_figure(log.replace(line, garbled))


def test_mismatch_header_switches_mismatch_on_and_sets_the_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"
    changed = model.mismatch_header(header, 107)
    assert ".param MC_MM_SWITCH=1\n" in changed
    assert ".param MC_PR_SWITCH=0\n" in changed
    assert ".option seed=107 reltol=1e-4\n" in changed
    with pytest.raises(ModelError):
        model.mismatch_header(header.replace(".option seed=1 ", ".option "), 107)
    with pytest.raises(ModelError):
        model.mismatch_header(header.replace(".param MC_MM_SWITCH=0\n", ""), 107)


def scaled_side(gain):
    """An ideal array's weights and input gain, both scaled to the top-plate attenuation given."""
    array = model.ideal_array()
    weights = (model.VREFP - model.VREFN) * array.bits[::-1] * gain / array.gain
    return model.simulated_side(weights, gain, array)


@pytest.mark.parametrize("gain", [0.8, 0.4])
def test_column_offset_sigma_is_the_measured_sigma_through_the_attenuation(gain):
    offsets = model.offset_draws(0.3e-3, 2.0e-3, model.COLUMNS)
    offset_lsb, gain_pct = model.column_spread(scaled_side(gain), 0.0, 2e-15, offsets)
    expected = 2.0e-3 / (gain * LSB)
    assert offset_lsb.std(ddof=1) == pytest.approx(expected, rel=0.02)
    assert offset_lsb.mean() == pytest.approx(-0.3e-3 / (gain * LSB), abs=0.02)
    assert model.largest(offset_lsb) == pytest.approx(model.largest(offsets) / (gain * LSB), rel=0.02)
    assert model.largest(gain_pct) < 0.01


def test_offset_draws_have_exactly_the_measured_mean_and_sigma():
    for count in (20, 100):
        offsets = model.offset_draws(-0.5e-3, 2.3e-3, count)
        assert offsets.mean() == pytest.approx(-0.5e-3, rel=1e-9)
        assert offsets.std(ddof=1) == pytest.approx(2.3e-3, rel=1e-9)


NOMINAL_KELVIN = 273.15 + 85


def ideal_side(termination_scale=(1.0, 1.0)):
    """An ideal array as the weight deck would report it, with its termination steps scaled (HIT, LOT)."""
    array = model.ideal_array()
    weights = (model.VREFP - model.VREFN) * array.bits[::-1]
    step = (model.VREFP - model.VCM) * array.termination_hit
    termination = (termination_scale[0] * step, -termination_scale[1] * step)
    return model.simulated_side(weights, array.gain, array, termination)


def ramp_lsb(points_per_lsb=16):
    """A fine ramp over the whole range, in LSB from its bottom, clear of every half-LSB boundary."""
    return (np.arange(1024 * points_per_lsb) + 0.5) / points_per_lsb


def refine_codes(positive, negative, above_bottom_lsb, **options):
    return model.convert(positive, negative, (above_bottom_lsb - 512) * LSB, refine=True, **options)


def test_refinement_mode_is_a_half_lsb_quantiser_on_the_transfer_line():
    array = model.ideal_array()
    inputs = ramp_lsb()
    code = np.floor(inputs).astype(int)
    upper = np.floor(2 * inputs).astype(int) % 2
    expected = np.maximum(4 * code - 1 + 2 * upper, 0)
    assert np.array_equal(refine_codes(array, array, inputs), expected)
    assert np.array_equal(refine_codes(ideal_side(), ideal_side(), inputs), expected)
    assert np.array_equal(refine_codes(array, array, inputs, repeats=False), expected)
    assert list(refine_codes(array, array, np.array([0.2, 0.7, 513.2, 513.7, 1023.8]))) == [0, 1, 2051, 2053, 4093]


def test_hit_and_lot_each_split_their_own_codes():
    inputs = ramp_lsb()
    odd = np.floor(inputs).astype(int) % 2 == 1
    right = refine_codes(ideal_side(), ideal_side(), inputs)

    # twice the step pushes every decision past the code's edge, so each code reads one end only
    heavy_hit = ideal_side((2.0, 1.0))
    codes = refine_codes(heavy_hit, heavy_hit, inputs)
    assert np.array_equal(codes[~odd], right[~odd])
    assert np.array_equal(codes[odd], 4 * np.floor(inputs[odd]).astype(int) - 1)
    heavy_lot = ideal_side((1.0, 2.0))
    codes = refine_codes(heavy_lot, heavy_lot, inputs)
    assert np.array_equal(codes[odd], right[odd])
    assert np.array_equal(codes[~odd], 4 * np.floor(inputs[~odd]).astype(int) + 1)


def test_the_n_side_termination_never_moves():
    inputs = ramp_lsb(4)
    heavy = ideal_side((2.0, 2.0))
    assert np.array_equal(refine_codes(ideal_side(), heavy, inputs), refine_codes(ideal_side(), ideal_side(), inputs))
    assert not np.array_equal(refine_codes(heavy, ideal_side(), inputs), refine_codes(ideal_side(), ideal_side(), inputs))


def test_a_termination_twice_its_weight_loses_the_half_lsb_split():
    vin = model.sine_input()
    right = model.sndr_db(model.convert(ideal_side(), ideal_side(), vin, refine=True) / 4)
    heavy = ideal_side((2.0, 2.0))
    doubled = model.sndr_db(model.convert(heavy, heavy, vin, refine=True) / 4)
    # error power of 1/48 LSB2 at the right step, and 1/12 + 1/16 once each code reads one end only
    assert right == pytest.approx(6.02 * 11 + 1.76 - 1, abs=0.3)
    assert right - doubled == pytest.approx(10 * np.log10(7), abs=0.5)


def test_the_half_step_counts_comparison_eleven_alone():
    array = model.ideal_array()
    centre = np.full(4000, 513.5)
    options = dict(noise_lsb=0.1, temperature=300)
    repeated = refine_codes(array, array, centre, generator=np.random.default_rng(5), **options)
    assert set(np.unique(repeated)) == {2051, 2052, 2053}
    single = refine_codes(array, array, centre, generator=np.random.default_rng(5), repeats=False, **options)
    assert set(np.unique(single)) == {2051, 2053}
    assert single.mean() == pytest.approx(2052, abs=0.1)


def test_mismatch_scales_the_termination_as_it_scales_the_array():
    array = model.ideal_array()
    side = ideal_side((1.1, 0.9))
    drawn = side.drawn(np.random.default_rng(4), 0.0047, 2e-15)
    reference = array.drawn(np.random.default_rng(4), 0.0047, 2e-15)
    assert drawn.termination_hit == pytest.approx(1.1 * reference.termination_hit, rel=1e-12)
    assert drawn.termination_lot == pytest.approx(0.9 * reference.termination_lot, rel=1e-12)
    assert drawn.termination_hit != pytest.approx(side.termination_hit, rel=1e-4)


def test_refinement_mode_of_a_nominal_array():
    array = model.ideal_array()
    specification = model.lowest_sndr(array, 0.1, NOMINAL_KELVIN, 0.0047, 2e-15)
    refined = model.lowest_sndr(array, 0.1, NOMINAL_KELVIN, 0.0047, 2e-15, refine=True)
    assert specification == pytest.approx(60.6, abs=0.1)
    assert refined == pytest.approx(64.4, abs=0.1)


@pytest.mark.xfail(strict=True, reason="the model gives 63.42, 62.31 and 61.19 dB, within the 61.2 to 63.4 dB of the "
                   "design review (refinement-mode plan, R2) but under the 63.7, 62.7 and 61.7 dB of the "
                   "architecture's Modes section")
def test_refinement_mode_falls_with_noise_as_planned():
    array = model.ideal_array()
    found = [model.lowest_sndr(array, noise, NOMINAL_KELVIN, 0.0047, 2e-15, refine=True) for noise in (0.15, 0.2, 0.25)]
    assert found == pytest.approx([63.7, 62.7, 61.7], abs=0.1)


def termination_log():
    # the termination lines of this case were written by hand at an ideal ratio of 0.5 to bit 0's residue, until
    # a log of the weight deck that prints them takes its place
    return (CASES / "cdac_weights_termination.log").read_text()


def test_termination_steps_of_a_log():
    log = termination_log()
    steps, ratios = model.read_termination(log)
    assert steps == pytest.approx([0.89158e-3, -0.89158e-3])
    assert ratios == pytest.approx([0.5, 0.5], abs=1e-5)
    _, weights, gain = model.read_weights(log)
    side = model.simulated_side(weights, gain, model.ideal_array(), steps)
    assert side.termination_hit == pytest.approx(side.bits[-1], rel=1e-5)
    assert side.termination_lot == pytest.approx(side.bits[-1], rel=1e-5)


def termination_line(log, name):
    return next(line for line in log.split("\n") if line.startswith(f"{name} "))


@pytest.mark.parametrize("name", ["termination_hit_v", "termination_lot_v", "termination_ratio_hit",
                                  "termination_ratio_lot", "residue0_v"])
def test_a_log_without_a_termination_figure_is_refused(name):
    log = termination_log()
    with pytest.raises(ModelError, match=f"no {name}"):
        model.read_termination(log.replace(termination_line(log, name), ""))


def test_the_weight_log_without_termination_steps_is_refused():
    with pytest.raises(ModelError, match="no termination_hit_v"):
        model.read_termination((CASES / "cdac_weights.log").read_text())


@pytest.mark.parametrize("name, garbled", [
    ("termination_ratio_hit", "termination_ratio_hit = 0.55"),
    ("termination_ratio_lot", "termination_ratio_lot = 0.25"),
    ("termination_hit_v", "termination_hit_v = 0.00178316"),
    ("termination_lot_v", "termination_lot_v = -0.00098"),
    ("termination_lot_v", "termination_lot_v = 0.00089158"),
    ("termination_hit_v", "termination_hit_v = -0.00089158"),
    ("termination_hit_v", "termination_hit_v = nan"),
    ("termination_ratio_lot", "termination_ratio_lot = 0.5 V/V"),
])
def test_a_termination_figure_that_disagrees_is_refused(name, garbled):
    log = termination_log()
    with pytest.raises(ModelError, match="termination"):
        model.read_termination(log.replace(termination_line(log, name), garbled))
