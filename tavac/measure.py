import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 2.4
CODES = 1024
LSB = FULL_SCALE / CODES
STEPS_PER_LSB = 4
TRACE = "trace.txt"


class MeasureError(Exception):
    pass


def read_trace(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by plain node name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trace")
    lines = path.read_text().split("\n")
    names = [_plain(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width, or fewer than two rows")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return dict(zip(names, rows.T))


def _plain(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def edges(time, wave, level, rising=True):
    """Times at which the wave crosses the level in one direction, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def _column(trace, name):
    if name not in trace:
        raise MeasureError(f"the trace has no {name}")
    return trace[name]


def conversions(trace, vdd):
    """(time of done, data in quarter LSB, differential input at the sampling instant) of each conversion."""
    time = _column(trace, "time")
    done = _column(trace, "done")
    bits = [_column(trace, f"data{bit}") for bit in range(12)]
    inputs = _column(trace, "vinp") - _column(trace, "vinn")
    instants = edges(time, _column(trace, "xdut.sample_top"), vdd / 2, rising=False)
    rises = edges(time, done, vdd / 2, rising=True)
    falls = edges(time, done, vdd / 2, rising=False)
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if not after.size:
            break
        middle = (rise + after[0]) / 2
        code = 0
        for bit, wave in enumerate(bits):
            level = np.interp(middle, time, wave)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"data{bit} is {level:.3f} V at {middle * 1e6:.3f} us, neither 0 nor 1")
            code |= int(level > vdd / 2) << bit
        before = instants[instants < rise]
        if not before.size:
            raise MeasureError(f"done at {rise * 1e6:.3f} us follows no sampling instant")
        found.append((rise, code, float(np.interp(before[-1], time, inputs))))
    return found


def sampled(trace, vdd, times, wave):
    """The wave at the sampling instant before each of these done times."""
    time = _column(trace, "time")
    instants = edges(time, _column(trace, "xdut.sample_top"), vdd / 2, rising=False)
    found = []
    for done in times:
        before = instants[instants < done]
        if not before.size:
            raise MeasureError(f"done at {done * 1e6:.3f} us follows no sampling instant")
        found.append(float(np.interp(before[-1], time, wave)))
    return np.array(found)


def sampled_common_mode(trace, vdd, times):
    """Input common mode at the sampling instant before each of these done times."""
    return sampled(trace, vdd, times, (_column(trace, "vinp") + _column(trace, "vinn")) / 2)


def ideal_code(volts):
    """Mean data, in quarter LSB, of a noiseless converter over the code that holds this differential input."""
    return STEPS_PER_LSB * (volts / LSB + CODES / 2) - STEPS_PER_LSB / 2


def refined_code(volts):
    """Data, in quarter LSB, of a noiseless converter in the refinement mode: 4c - 1 below the centre of code c,
    4c + 1 above it, and never under 0."""
    position = np.asarray(volts, float) / LSB + CODES / 2
    code = np.floor(position)
    upper = position - code >= 0.5
    return np.maximum(STEPS_PER_LSB * code - 1 + 2 * upper, 0).astype(int)


def line_error_lsb(volts, codes):
    """Largest distance of a code from the straight line through the codes of the lowest and highest input."""
    volts, codes = np.asarray(volts, float), np.asarray(codes, float)
    if volts.size < 3:
        raise MeasureError(f"{volts.size} levels are too few for a line error")
    low, high = np.argmin(volts), np.argmax(volts)
    if volts[high] == volts[low]:
        raise MeasureError("the levels are all equal")
    line = codes[low] + (codes[high] - codes[low]) * (volts - volts[low]) / (volts[high] - volts[low])
    return float(np.max(np.abs(codes - line))) / STEPS_PER_LSB


def end_error_lsb(volts, codes):
    """Larger distance of the two end codes from their ideal codes; a stuck or reversed output fails here."""
    volts, codes = np.asarray(volts, float), np.asarray(codes, float)
    ends = [np.argmin(volts), np.argmax(volts)]
    return float(np.max(np.abs(codes[ends] - ideal_code(volts[ends])))) / STEPS_PER_LSB


def code_shift_lsb(codes):
    """Largest move of the later codes from the first (quiet) one."""
    codes = np.asarray(codes, float)
    if codes.size < 2:
        raise MeasureError("no conversion follows the quiet one")
    return float(np.max(np.abs(codes[1:] - codes[0]))) / STEPS_PER_LSB


def wake_us(release, times, codes, tolerance_lsb=2.0):
    """Time from PD release to the done of the first conversion within the tolerance of the settled (last) code."""
    times, codes = np.asarray(times, float), np.asarray(codes, float)
    if codes.size < 2:
        raise MeasureError("one conversion cannot show that the code has settled")
    good = np.nonzero(np.abs(codes - codes[-1]) <= tolerance_lsb * STEPS_PER_LSB)[0]
    first = times[good[0]]
    if first <= release:
        raise MeasureError("a conversion finished before PD was released")
    return (first - release) * 1e6


def figures(bench, trace, vdd):
    found = conversions(trace, vdd)
    if not found:
        raise MeasureError("no conversion finished")
    times, codes, volts = (np.array(column) for column in zip(*found))
    if bench == "convert_dc":
        return {"line_error_lsb": line_error_lsb(volts, codes), "end_error_lsb": end_error_lsb(volts, codes),
                "conversions": len(codes)}
    if bench == "transitions":
        common = sampled_common_mode(trace, vdd, times)
        return {"transition_error_lsb": float(np.max(np.abs(codes - ideal_code(volts)))) / STEPS_PER_LSB,
                "conversions": len(codes), "input_cm_v": float(np.mean(common))}
    if bench == "input_range":
        pins = np.concatenate([sampled(trace, vdd, times, _column(trace, name)) for name in ("vinp", "vinn")])
        return {"range_error_lsb": float(np.max(np.abs(codes - ideal_code(volts)))) / STEPS_PER_LSB,
                "conversions": len(codes), "input_cm_v": float(np.mean(sampled_common_mode(trace, vdd, times))),
                "pin_low_v": float(np.min(pins)), "pin_high_v": float(np.max(pins)),
                "level_low_lsb": float(np.min(volts)) / LSB, "level_high_lsb": float(np.max(volts)) / LSB}
    if bench == "refine_dc":
        if len(codes) != 4:
            raise MeasureError(f"{len(codes)} conversions, not 4")
        return {"refine_error_lsb": float(np.max(np.abs(codes - ideal_code(volts)))) / STEPS_PER_LSB,
                "refine_misses": int(np.sum(codes != refined_code(volts))), "conversions": len(codes)}
    if bench == "supply_ripple":
        if len(codes) < 9:
            raise MeasureError(f"{len(codes)} conversions, where one quiet and eight under ripple are needed")
        return {"code_shift_lsb": code_shift_lsb(codes[:9]), "quiet_error_lsb": abs(codes[0] - ideal_code(volts[0])) / STEPS_PER_LSB}
    if bench == "wakeup":
        release = edges(trace["time"], _column(trace, "pd"), vdd / 2, rising=False)
        if release.size != 1:
            raise MeasureError(f"PD falls {release.size} times, not once")
        return {"wake_us": wake_us(release[0], times, codes),
                "first_error_lsb": abs(codes[0] - codes[-1]) / STEPS_PER_LSB,
                "settled_error_lsb": abs(codes[-1] - ideal_code(volts[-1])) / STEPS_PER_LSB}
    raise MeasureError(f"no figures are defined for bench {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tavac.measure BENCH", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(argv[1], read_trace(folder / TRACE), vdd)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
