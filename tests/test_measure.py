import numpy as np
import pytest

from tavac import measure
from tavac.measure import LSB, MeasureError

VDD = 1.8
PERIOD = 50e-9


def synthetic_trace(inputs, codes, start=1e-6, step=1e-9):
    """A trace like the whole-circuit decks write: per conversion, sample_top falls at cycle 3, data loads at cycle 19 and done is high from its middle for one cycle."""
    time = np.arange(0, start + 20 * PERIOD * len(codes) + 200e-9, step)
    columns = {name: np.zeros_like(time) for name in ["done", "xdut.sample_top", "vinp", "vinn", "pd"]}
    columns.update({f"data{bit}": np.zeros_like(time) for bit in range(12)})
    columns["pd"][time < start / 2] = VDD
    for number, (volts, code) in enumerate(zip(inputs, codes)):
        begin = start + 20 * PERIOD * number
        tracking = (time >= begin) & (time < begin + 3 * PERIOD)
        columns["xdut.sample_top"][tracking] = VDD
        # the input moves at cycle 10, well away from the sampling instant
        held = time >= begin - 10 * PERIOD
        columns["vinp"][held] = 0.9 + volts / 2
        columns["vinn"][held] = 0.9 - volts / 2
        loaded = time >= begin + 19 * PERIOD
        columns["done"][(time >= begin + 19.5 * PERIOD) & (time < begin + 20.5 * PERIOD)] = VDD
        for bit in range(12):
            columns[f"data{bit}"][loaded] = VDD * (code >> bit & 1)
    return {"time": time, **columns}


def write_trace(path, trace):
    names = list(trace)
    rows = np.column_stack([trace[name] for name in names])
    header = " ".join("time" if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, rows, header=header, comments="", fmt="%.7e")


def test_conversions_read_each_code_and_its_sampled_input():
    inputs = [-1.08, 0.3, 1.08]
    codes = [3, 2052, 4090]
    found = measure.conversions(synthetic_trace(inputs, codes), VDD)
    assert [code for _, code, _ in found] == codes
    assert [volts for _, _, volts in found] == pytest.approx(inputs, abs=1e-6)
    assert found[1][0] - found[0][0] == pytest.approx(20 * PERIOD, abs=2e-9)


def test_input_is_taken_at_the_falling_edge_of_sample_top():
    trace = synthetic_trace([0.5, -0.5], [2500, 1600])
    time = trace["time"]
    # move the input while sample_top is high: only the value at its fall may count
    second = 1e-6 + 20 * PERIOD
    early = (time >= second) & (time < second + PERIOD)
    trace["vinp"][early] = 0.9 + 1.0
    volts = [volts for _, _, volts in measure.conversions(trace, VDD)]
    assert volts == pytest.approx([0.5, -0.5], abs=1e-6)


def test_a_half_level_data_bit_is_refused():
    trace = synthetic_trace([0.0], [2048])
    trace["data11"][trace["done"] > VDD / 2] = VDD / 2
    with pytest.raises(MeasureError, match="data11"):
        measure.conversions(trace, VDD)


def test_line_error_of_a_bowed_transfer():
    volts = np.linspace(-1.08, 1.08, 8)
    codes = 300.0 + 500.0 * np.arange(8)
    codes[3] += 6
    assert measure.line_error_lsb(volts, codes) == pytest.approx(1.5, abs=0.01)
    codes[3] -= 12
    assert measure.line_error_lsb(volts, codes) == pytest.approx(1.5, abs=0.01)


def test_line_error_picks_the_worst_in_either_order():
    volts = np.linspace(-1.08, 1.08, 8)
    codes = 300.0 + 500.0 * np.arange(8)
    bumped = codes.copy()
    bumped[2] += 4
    bumped[5] -= 10
    forward = measure.line_error_lsb(volts, bumped)
    backward = measure.line_error_lsb(volts[::-1], bumped[::-1])
    assert forward == pytest.approx(2.5, abs=0.01)
    assert backward == pytest.approx(2.5, abs=0.01)


def test_a_stuck_or_reversed_output_fails_the_end_codes_but_not_the_line():
    volts = np.linspace(-1.08, 1.08, 8)
    stuck = np.full(8, 2048.0)
    assert measure.line_error_lsb(volts, stuck) == 0
    assert measure.end_error_lsb(volts, stuck) > 400
    reversed_codes = np.round(measure.ideal_code(-volts))
    assert measure.line_error_lsb(volts, reversed_codes) < 0.5
    assert measure.end_error_lsb(volts, reversed_codes) > 800
    good = np.round(measure.ideal_code(volts))
    assert measure.end_error_lsb(volts, good) < 0.2


def test_ideal_code_scale_and_sign():
    assert measure.ideal_code(0.0) == pytest.approx(2046)
    assert measure.ideal_code(LSB) - measure.ideal_code(0.0) == pytest.approx(4)
    assert measure.ideal_code(1.08) > measure.ideal_code(-1.08)


def test_code_shift_is_the_largest_move_in_either_order():
    assert measure.code_shift_lsb([2048, 2050, 2040, 2048]) == pytest.approx(2.0)
    assert measure.code_shift_lsb([2048, 2040, 2050, 2048]) == pytest.approx(2.0)
    assert measure.code_shift_lsb([2048, 2049, 2056]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.code_shift_lsb([2048])


def test_wake_time_counts_to_the_first_settled_conversion():
    times = [1.8e-6, 2.8e-6, 3.8e-6]
    assert measure.wake_us(0.2e-6, times, [100, 2048, 2046]) == pytest.approx(2.6)
    assert measure.wake_us(0.2e-6, times, [2047, 2048, 2046]) == pytest.approx(1.6)
    assert measure.wake_us(0.2e-6, times, [2060, 2049, 2046]) == pytest.approx(2.6)
    with pytest.raises(MeasureError):
        measure.wake_us(0.2e-6, times[:1], [2048])


def test_wakeup_figures_from_a_trace():
    trace = synthetic_trace([LSB / 2] * 3, [1000, 2049, 2048])
    found = measure.figures("wakeup", trace, VDD)
    release = 0.5e-6
    first_good = 1e-6 + 20 * PERIOD + 19.5 * PERIOD
    assert found["wake_us"] == pytest.approx((first_good - release) * 1e6, abs=0.005)
    assert found["settled_error_lsb"] < 1
    assert found["first_error_lsb"] == pytest.approx((2048 - 1000) / 4)


def test_first_conversion_error_in_either_direction():
    below = measure.figures("wakeup", synthetic_trace([LSB / 2] * 3, [2040, 2049, 2048]), VDD)
    above = measure.figures("wakeup", synthetic_trace([LSB / 2] * 3, [2060, 2049, 2048]), VDD)
    assert below["first_error_lsb"] == pytest.approx(2.0)
    assert above["first_error_lsb"] == pytest.approx(3.0)


def test_ripple_needs_nine_conversions():
    trace = synthetic_trace([LSB / 2] * 5, [2048] * 5)
    with pytest.raises(MeasureError, match="eight"):
        measure.figures("supply_ripple", trace, VDD)


def test_read_trace_round_trip_and_faults(tmp_path):
    trace = synthetic_trace([0.0], [2048])
    path = tmp_path / "trace.txt"
    write_trace(path, trace)
    again = measure.read_trace(path)
    assert set(again) == set(trace)
    assert again["done"].max() == pytest.approx(VDD)
    with pytest.raises(MeasureError, match="no trace"):
        measure.read_trace(tmp_path / "absent.txt")
    text = path.read_text().split("\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:5] + [text[5].replace("e", "x", 1)] + text[6:]))
    with pytest.raises(MeasureError):
        measure.read_trace(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text[:5] + [" ".join(text[5].split()[:-1])] + text[6:]))
    with pytest.raises(MeasureError):
        measure.read_trace(short)


def test_a_trace_without_a_needed_node_fails():
    trace = synthetic_trace([0.0], [2048])
    del trace["xdut.sample_top"]
    with pytest.raises(MeasureError, match="sample_top"):
        measure.figures("convert_dc", trace, VDD)


def test_main_fails_without_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure", "convert_dc"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure", "convert_dc"]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    volts = np.linspace(-1.08, 1.08, 8)
    write_trace(tmp_path / "trace.txt", synthetic_trace(volts, np.round(measure.ideal_code(volts)).astype(int)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure", "convert_dc"]) == 0
    printed = capsys.readouterr().out
    assert "line_error_lsb = " in printed and "end_error_lsb = " in printed


def test_transition_error_finds_a_missing_code():
    volts = np.array([255.5, 256.5, -0.5, 0.5]) * LSB
    good = np.round(measure.ideal_code(volts)).astype(int)
    assert measure.figures("transitions", synthetic_trace(volts, good), VDD)["transition_error_lsb"] < 0.1
    missing = good.copy()
    missing[1] -= 4
    assert measure.figures("transitions", synthetic_trace(volts, missing), VDD)["transition_error_lsb"] == pytest.approx(1.0, abs=0.01)
    missing = good.copy()
    missing[2] += 8
    assert measure.figures("transitions", synthetic_trace(volts, missing), VDD)["transition_error_lsb"] == pytest.approx(2.0, abs=0.01)


def test_transitions_report_the_sampled_common_mode():
    volts = np.array([-384.5, 384.5, -0.5, 0.5]) * LSB
    good = np.round(measure.ideal_code(volts)).astype(int)
    trace = synthetic_trace(volts, good)
    for name in ["vinp", "vinn"]:
        trace[name] = trace[name] + 0.15
    found = measure.figures("transitions", trace, VDD)
    assert found["input_cm_v"] == pytest.approx(1.05, abs=1e-6)
    assert found["transition_error_lsb"] < 0.1
    trace["vinn"] = trace["vinn"] - 0.3
    assert measure.figures("transitions", trace, VDD)["input_cm_v"] == pytest.approx(0.9, abs=1e-6)


def test_common_mode_is_taken_at_the_sampling_instant():
    trace = synthetic_trace([0.0, 0.0], [2046, 2046])
    time = trace["time"]
    # a common-mode kick while sample_top is high must not count
    second = 1e-6 + 20 * PERIOD
    early = (time >= second) & (time < second + PERIOD)
    trace["vinp"][early] += 0.5
    trace["vinn"][early] += 0.5
    times = [rise for rise, _, _ in measure.conversions(trace, VDD)]
    assert measure.sampled_common_mode(trace, VDD, times) == pytest.approx([0.9, 0.9], abs=1e-6)
    with pytest.raises(MeasureError, match="sampling instant"):
        measure.sampled_common_mode(trace, VDD, [0.5e-6])
    del trace["vinn"]
    with pytest.raises(MeasureError, match="vinn"):
        measure.figures("transitions", trace, VDD)


def test_input_range_reads_the_end_codes_and_the_pins():
    span = 383.5 * LSB
    volts = np.array([-span, span, -span, span])
    good = np.round(measure.ideal_code(volts)).astype(int)
    assert list(good) == [512, 3580, 512, 3580]
    trace = synthetic_trace(volts, good)
    for name in ["vinp", "vinn"]:
        trace[name] = trace[name] + 0.15
    found = measure.figures("input_range", trace, VDD)
    assert found["conversions"] == 4
    assert found["range_error_lsb"] < 0.1
    assert found["input_cm_v"] == pytest.approx(1.05, abs=1e-6)
    assert found["pin_high_v"] == pytest.approx(1.05 + span / 2, abs=1e-6)
    assert found["pin_low_v"] == pytest.approx(1.05 - span / 2, abs=1e-6)
    assert found["level_low_lsb"] == pytest.approx(-383.5, abs=1e-3)
    assert found["level_high_lsb"] == pytest.approx(383.5, abs=1e-3)


def test_input_range_error_counts_either_end_and_sign():
    span = 383.5 * LSB
    volts = np.array([-span, span, -span, span])
    good = np.round(measure.ideal_code(volts)).astype(int)
    for index, shift, error in [(0, 4, 1.0), (1, -12, 3.0), (3, 8, 2.0), (2, -2, 0.5)]:
        codes = good.copy()
        codes[index] += shift
        found = measure.figures("input_range", synthetic_trace(volts, codes), VDD)
        assert found["range_error_lsb"] == pytest.approx(error, abs=0.01)
    # a code clipped at the top of the range instead of reaching its end code
    clipped = good.copy()
    clipped[[1, 3]] = 4095
    assert measure.figures("input_range", synthetic_trace(volts, clipped), VDD)["range_error_lsb"] == pytest.approx(128.75, abs=0.01)


def test_input_range_pins_are_taken_at_the_sampling_instant():
    span = 383.5 * LSB
    volts = np.array([-span, span])
    trace = synthetic_trace(volts, np.round(measure.ideal_code(volts)).astype(int))
    # a kick past the rail while sample_top is high must not count as the sampled pin
    early = (trace["time"] >= 1e-6) & (trace["time"] < 1e-6 + PERIOD)
    trace["vinp"][early] = 1.7
    assert measure.figures("input_range", trace, VDD)["pin_high_v"] == pytest.approx(0.9 + span / 2, abs=1e-6)


def test_input_range_fails_without_a_pin():
    span = 383.5 * LSB
    volts = np.array([-span, span])
    trace = synthetic_trace(volts, np.round(measure.ideal_code(volts)).astype(int))
    del trace["vinp"]
    with pytest.raises(MeasureError, match="vinp"):
        measure.figures("input_range", trace, VDD)
    with pytest.raises(MeasureError, match="no conversion"):
        measure.figures("input_range", synthetic_trace([], []), VDD)


def test_refined_codes_split_each_code_at_its_centre():
    volts = np.array([5.25, -5.25, 5.75, -5.75, -511.75, 511.75]) * LSB
    # codes 517 and 506 either side of their centres, the bottom code held at 0, the top code 4092 + 1
    assert list(measure.refined_code(volts)) == [2067, 2025, 2069, 2023, 0, 4093]
    assert list(measure.refined_code(volts[:4])) == list(np.round(measure.ideal_code(volts[:4])).astype(int))


def test_refine_figures_in_either_order():
    volts = np.array([5.25, -5.25, 5.75, -5.75]) * LSB
    good = measure.refined_code(volts)
    found = measure.figures("refine_dc", synthetic_trace(volts, good), VDD)
    assert found["refine_error_lsb"] == pytest.approx(0, abs=0.01)
    assert found["refine_misses"] == 0
    # one code off at a time: the centre (one step), half an LSB, two LSB and one LSB
    for index, shift, error, misses in [(0, 1, 0.25, 1), (3, -2, 0.5, 1), (1, 8, 2.0, 1), (2, -4, 1.0, 1)]:
        codes = good.copy()
        codes[index] += shift
        found = measure.figures("refine_dc", synthetic_trace(volts, codes), VDD)
        assert found["refine_error_lsb"] == pytest.approx(error, abs=0.01)
        assert found["refine_misses"] == misses
    reversed_order = measure.figures("refine_dc", synthetic_trace(volts[::-1], good[::-1] + [0, 0, 2, 0]), VDD)
    assert reversed_order["refine_error_lsb"] == pytest.approx(0.5, abs=0.01)


def test_refine_needs_four_conversions():
    volts = np.array([5.25, -5.25, 5.75]) * LSB
    with pytest.raises(MeasureError, match="3 conversions"):
        measure.figures("refine_dc", synthetic_trace(volts, measure.refined_code(volts)), VDD)
    with pytest.raises(MeasureError, match="no conversion"):
        measure.figures("refine_dc", synthetic_trace([], []), VDD)
