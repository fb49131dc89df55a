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
