import dataclasses
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tavac import deck
from tavac.measure import CODES, FULL_SCALE, LSB, STEPS_PER_LSB

BOLTZMANN = 1.380649e-23
VCM = 0.9
VREFP, VREFN = 1.5, 0.3
BITS = 10
REPEATS = 4
RECORD = 4096
CYCLES = 127
AMPLITUDE_DBFS = -1.0
DRAWS = 20
COLUMNS = 100
OFFSET_SEEDS = range(101, 121)
WORKERS = 4
OFFSET_DRAW_SEED = 7
SPAN_LSB = 460
POINTS_PER_LSB = 8


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Array:
    """One side of the CDAC, in farads. msb holds bits 8 to 4 and lsb bits 3 to 0, largest first."""

    msb: np.ndarray
    lsb: np.ndarray
    termination: float
    bridge: float
    top_parasitic: float = 0.0
    node_parasitic: float = 0.0

    def weights(self):
        """Top-plate volts per volt of bottom-plate move for bits 8 to 0, the termination, and the top's whole capacitance."""
        top = self.msb.sum() + self.bridge + self.top_parasitic
        node = self.lsb.sum() + self.termination + self.bridge + self.node_parasitic
        inverse = np.linalg.inv([[top, -self.bridge], [-self.bridge, node]])
        bits = np.concatenate([inverse[0, 0] * self.msb, inverse[0, 1] * self.lsb])
        return bits, inverse[0, 1] * self.termination, 1 / inverse[0, 0]

    def drawn(self, generator, coefficient, farads_per_um2):
        """A copy with each capacitor drawn as the kit draws it: relative sigma = coefficient / sqrt(area in um2)."""

        def draw(values):
            values = np.asarray(values, float)
            return values * (1 + generator.standard_normal(values.shape) * coefficient / np.sqrt(values / farads_per_um2))

        return dataclasses.replace(self, msb=draw(self.msb), lsb=draw(self.lsb), termination=float(draw(self.termination)),
                                   bridge=float(draw(self.bridge)))

    @property
    def bits(self):
        return self.weights()[0]

    @property
    def gain(self):
        """Top-plate volts per volt of input: every capacitor, the termination too, samples the input."""
        bits, termination, _ = self.weights()
        return bits.sum() + termination

    @property
    def capacitance(self):
        return self.weights()[2]

    @property
    def termination_hit(self):
        return self.weights()[1]

    termination_lot = termination_hit


@dataclasses.dataclass
class Side:
    """One side of the CDAC as simulated: bits 8 to 0 and the termination's two moves (towards VREFP on HIT,
    towards VREFN on LOT) in top-plate volts per volt of bottom-plate move, and the input's gain in top-plate
    volts per volt. array holds the capacitors that mismatch draws scale it by."""

    bits: np.ndarray
    gain: float
    array: Array
    termination_hit: float
    termination_lot: float

    @property
    def capacitance(self):
        return self.array.capacitance

    def drawn(self, generator, coefficient, farads_per_um2):
        """A copy scaled, weight by weight, as a draw of the kit's MIM mismatch scales the nominal array."""
        drawn = self.array.drawn(generator, coefficient, farads_per_um2)
        termination = drawn.termination_hit / self.array.termination_hit
        return Side(bits=self.bits * drawn.bits / self.array.bits, gain=self.gain * drawn.gain / self.array.gain,
                    array=drawn, termination_hit=self.termination_hit * termination,
                    termination_lot=self.termination_lot * termination)


def ideal_array(unit=19.845e-15, node_parasitic=0.0):
    bridge = 16 * unit / 15
    return Array(msb=unit * np.array([16, 8, 4, 2, 1.0]), lsb=unit * np.array([8, 4, 2, 1.0]), termination=unit,
                 bridge=bridge, node_parasitic=node_parasitic)


def attenuation(positive, negative):
    """Differential top-plate volts per volt of differential input."""
    return (positive.gain + negative.gain) / 2


def convert(positive, negative, vin, generator=None, noise_lsb=0.0, temperature=300.0, repeats=True, offset=0.0,
            refine=False):
    """DATA in quarter LSB for each differential input (volts), as the controller forms it.

    offset is the comparator's own offset in volts at the top plates (the preamp's inputs): the comparator
    decides 1 once TOPN - TOPP exceeds it. refine selects the refinement mode, in which the P side's
    termination moves after comparison 10 and the later comparisons split the code at its centre. Without
    repeats that mode counts comparison 11 alone.
    """
    vin = np.asarray(vin, float)
    weights_p, weights_n = positive.bits, negative.bits
    gain = attenuation(positive, negative)
    # every bottom plate leaves its input for vcm, so each top moves opposite to its own input
    difference = gain * vin
    if generator is not None:
        kt_c = np.sqrt(BOLTZMANN * temperature / positive.capacitance + BOLTZMANN * temperature / negative.capacitance)
        difference = difference + kt_c * generator.standard_normal(vin.shape)
    comparator_sigma = noise_lsb * LSB * gain

    def decide():
        if generator is None or comparator_sigma == 0:
            return difference > offset
        return difference + comparator_sigma * generator.standard_normal(vin.shape) > offset

    code = np.zeros(vin.shape, int)
    step = (VREFP - VREFN) / 2
    for comparison in range(1, BITS + 1):
        bit = decide()
        code |= bit.astype(int) << (BITS - comparison)
        if comparison < BITS:
            index = comparison - 1
            sign = np.where(bit, 1.0, -1.0)
            # bit set: p bottom to vrefp, n bottom to vrefn; cleared: the reverse
            difference = difference - sign * step * (weights_p[index] + weights_n[index])
    if refine:
        # p termination only, to vrefp on a one (hit) and to vrefn on a zero (lot)
        hit = (VREFP - VCM) * positive.termination_hit
        lot = (VCM - VREFN) * positive.termination_lot
        difference = difference - np.where(bit, hit, -lot)
        if not repeats:
            return np.maximum(STEPS_PER_LSB * code - 1 + 2 * decide(), 0)
        ones = sum(decide().astype(int) for _ in range(REPEATS))
        refinement = np.where(ones == 0, 0, np.where(ones == REPEATS, 2, 1))
        return np.maximum(STEPS_PER_LSB * code - 1 + refinement, 0)
    ones = np.zeros(vin.shape, int)
    for _ in range(REPEATS):
        ones += decide()
    if not repeats:
        return STEPS_PER_LSB * code
    return STEPS_PER_LSB * (code & ~1) + ones


def sine_input(record=RECORD, cycles=CYCLES, dbfs=AMPLITUDE_DBFS):
    amplitude = FULL_SCALE / 2 * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(record) / record)


def sndr_db(codes, cycles=CYCLES, record=RECORD):
    """SNDR of a coherent sine record: power of its bin against every other bin but DC."""
    codes = np.asarray(codes, float)
    if codes.shape != (record,):
        raise ModelError(f"the record holds {codes.size} samples, not the {record} of a coherent sine")
    if np.gcd(cycles, record) != 1:
        raise ModelError(f"{cycles} cycles in {record} samples repeat the same phases")
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ModelError("the record has no noise or distortion to measure")
    return 10 * np.log10(signal / rest)


def column(array, seed, coefficient, farads_per_um2):
    """Both CDAC sides of one column, drawn from its seed, and the generator that then serves its noise."""
    generator = np.random.default_rng(seed)
    positive = array.drawn(generator, coefficient, farads_per_um2)
    negative = array.drawn(generator, coefficient, farads_per_um2)
    return positive, negative, generator


def offset_draws(mean, sigma, count, seed=OFFSET_DRAW_SEED):
    """Comparator offsets (volts at the top plates) of count columns, with exactly the measured mean and sigma.

    They come from their own generator, so a column's capacitors and noise do not change with the offset.
    The draw is standardised because a plain draw of 100 with this seed has a sample sigma of 0.88 of the
    one asked for, and the column spread would then read low.
    """
    draw = np.random.default_rng(seed).standard_normal(count)
    return mean + sigma * (draw - draw.mean()) / draw.std(ddof=1)


def lowest_sndr(array, noise_lsb, temperature, coefficient, farads_per_um2, repeats=True, draws=DRAWS, offsets=None,
                refine=False):
    """Lowest SNDR over fixed-seed capacitor draws, each with its own noise and comparator offset."""
    offsets = np.zeros(draws) if offsets is None else np.asarray(offsets, float)
    if offsets.size < draws:
        raise ModelError(f"{offsets.size} comparator offsets for {draws} draws")
    vin = sine_input()
    found = []
    for seed in range(1, draws + 1):
        positive, negative, generator = column(array, seed, coefficient, farads_per_um2)
        codes = convert(positive, negative, vin, generator, noise_lsb, temperature, repeats, offsets[seed - 1], refine)
        found.append(sndr_db(codes / STEPS_PER_LSB))
    return min(found)


def static_line(positive, negative, offset=0.0, span_lsb=SPAN_LSB, points_per_lsb=POINTS_PER_LSB):
    """Offset (LSB at the converter input) and gain error (% of full scale) of one column's noiseless transfer.

    A least-squares line is fitted to the centre of each output code (code + 1/2 - 512, in LSB) against the
    input in LSB, on an even grid of points_per_lsb inputs in every LSB from -span_lsb to +span_lsb. The ideal
    quantiser gives slope 1 and intercept 0 on that grid. The line reads slope * (input + offset), so the
    offset is the intercept over the slope and a positive offset gives high codes. The gain error is the
    slope less one.
    """
    count = 2 * span_lsb * points_per_lsb
    inputs = -span_lsb + (np.arange(count) + 0.5) / points_per_lsb
    codes = convert(positive, negative, inputs * LSB, offset=offset) / STEPS_PER_LSB
    slope, intercept = np.polyfit(inputs, codes + 0.5 - CODES / 2, 1)
    return intercept / slope, 100 * (slope - 1)


def column_spread(array, coefficient, farads_per_um2, offsets):
    """Offset (LSB) and gain error (%) of each column, one column for each comparator offset given."""
    lines = [static_line(*column(array, seed, coefficient, farads_per_um2)[:2], offset)
             for seed, offset in enumerate(offsets, 1)]
    offset_lsb, gain_pct = (np.array(values) for values in zip(*lines))
    return offset_lsb, gain_pct


def largest(values):
    """The largest magnitude among values."""
    return float(np.max(np.abs(values)))


MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnum]?)", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALES[match[2]])


def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {name}")
    lines = [line.split() for line in match[2].split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return match[1].split(), lines


def read_array(netlist, farads_per_um2, shrink_um):
    """The CDAC of the netlist: MIM capacitors by their nodes, and the plain capacitors on the two inner nodes."""
    ports, lines = subcircuit(netlist, "cdac")
    top = ports[0].lower()
    mims, plain = {}, []
    for words in lines:
        if words[0][0].lower() == "x" and MIM in (word.lower() for word in words):
            place = [word.lower() for word in words].index(MIM)
            nodes = tuple(word.lower() for word in words[1:3])
            settings = dict(word.lower().split("=", 1) for word in words[place + 1:] if "=" in word)
            width, length = _number(settings.get("w", "1")), _number(settings.get("l", "1"))
            copies = _number(settings.get("m", "1"))
            area = (width + shrink_um) * (length + shrink_um)
            mims[nodes] = mims.get(nodes, 0.0) + farads_per_um2 * area * copies
        elif words[0][0].lower() == "c" and len(words) >= 4:
            plain.append((words[1].lower(), words[2].lower(), _number(words[3])))
    on_top = {nodes[1]: value for nodes, value in mims.items() if nodes[0] == top}
    inner = [node for node in on_top if sum(node == nodes[0] for nodes in mims) >= 4]
    if len(inner) != 1:
        raise ModelError(f"cdac: {len(inner)} nodes look like the LSB-segment node behind a bridge, not one")
    node = inner[0]
    bridge = on_top.pop(node)
    behind = sorted((value for nodes, value in mims.items() if nodes[0] == node), reverse=True)
    if len(on_top) != 5 or len(behind) != 5:
        raise ModelError(f"cdac: {len(on_top)} capacitors on the top plate and {len(behind)} behind the bridge, not 5 and 5")
    parasitic = {name: sum(value for a, b, value in plain if name in (a, b)) for name in (top, node)}
    return Array(msb=np.array(sorted(on_top.values(), reverse=True)), lsb=np.array(behind[:4]), termination=behind[4],
                 bridge=bridge, top_parasitic=parasitic[top], node_parasitic=parasitic[node])


def kit_capacitor(header, name):
    """The MIM area capacitance, edge growth (um) and mismatch coefficient of the corner in the header."""
    cap = re.search(r"(\S*parameters_cap_(\w+)\.spice)", header)
    models = re.search(r"(\S*models_global\.spice)", header)
    if not cap or not models:
        raise ModelError(f"{name}: the header loads no capacitor parameters")
    text = Path(cap[1]).read_text()

    def parameter(key):
        found = re.search(rf"{key}\s*=\s*\{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text)
        if not found:
            raise ModelError(f"{cap[1]} sets no {key}")
        return float(found[1]) + float(found[2])

    coefficient = re.search(r"sw_mm_cmim\s*=\s*([-0-9.e]+)", Path(models[1]).read_text())
    if not coefficient:
        raise ModelError(f"{models[1]} sets no sw_mm_cmim")
    return parameter("sw_cap_mim_ca"), parameter("sw_cap_mim_dw") * 1e6, float(coefficient[1])


def weights_from_residues(residues):
    """Weights of bits 0 to 8 from the residues of their mirrored major-carry runs, bit 0 first, in their unit.

    Bit 0's run holds bit 0 alone, and the run of bit i holds every lower bit against it, so its weight is its
    residue plus the weights below it.
    """
    weights = []
    for residue in residues:
        weights.append(residue + sum(weights))
    return np.array(weights)


def array_lsb(weights):
    """One LSB in the weights' unit: every bit and the termination, taken as heavy as bit 0, over 512."""
    return (np.sum(weights) + weights[0]) / 2 ** (BITS - 1)


def weight_error_lsb(residues):
    """The largest error of a major-carry residue against one LSB of the array."""
    residues = np.asarray(residues, float)
    return largest(residues / array_lsb(weights_from_residues(residues)) - 1)


def figure(log, name):
    """The number that a log prints last as 'name = number'; a missing, garbled or infinite one raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=(.*)$", log)
    if not found:
        raise ModelError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ModelError(f"{name} reads {found[-1].strip()!r}, not a number") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} reads {value}")
    return value


def read_weights(log):
    """Residues and weights (volts, bit 0 first) and the attenuation that one cdac_weights log prints.

    The printed weights must be those that the printed residues build, so a log mangled in any one of them is
    refused. ngspice prints six digits, and bit 8 built from nine rounded residues can differ by 1e-5 of its
    value, hence the 1e-4 allowed.
    """
    residues = np.array([figure(log, f"residue{bit}_v") for bit in range(BITS - 1)])
    weights = np.array([figure(log, f"weight{bit}_v") for bit in range(BITS - 1)])
    gain = figure(log, "attenuation")
    built = weights_from_residues(residues)
    for bit in range(BITS - 1):
        if abs(weights[bit] - built[bit]) > 1e-4 * abs(built[bit]):
            raise ModelError(f"weight{bit}_v reads {weights[bit]:.6g} V but the residues build {built[bit]:.6g} V")
    if np.any(weights <= 0) or not 0 < gain <= 1:
        raise ModelError(f"weights {weights} V and attenuation {gain} do not describe a cdac")
    return residues, weights, gain


def read_termination(log):
    """The P side's termination steps (differential volts, HIT then LOT) and their ratios to bit 0's residue.

    HIT must raise the top difference and LOT lower it, and each printed ratio must be the one that its step
    and residue0_v give, to the 1e-4 that six printed digits allow.
    """
    residue = figure(log, "residue0_v")
    hit, lot = figure(log, "termination_hit_v"), figure(log, "termination_lot_v")
    printed = np.array([figure(log, "termination_ratio_hit"), figure(log, "termination_ratio_lot")])
    if residue <= 0 or hit <= 0 or lot >= 0:
        raise ModelError(f"termination steps {hit:.6g} V and {lot:.6g} V against residue0_v {residue:.6g} V "
                         "do not describe a HIT and a LOT move")
    ratios = np.array([hit, -lot]) / residue
    for name, ratio, value in zip(("termination_ratio_hit", "termination_ratio_lot"), ratios, printed):
        if abs(value - ratio) > 1e-4 * ratio:
            raise ModelError(f"{name} reads {value:.6g} but its step over residue0_v is {ratio:.6g}")
    return np.array([hit, lot]), printed


def weighed_gain(weights):
    """Top-plate volts per volt of input that the weights imply: every bit and the termination over the span.

    At every decision both top plates are back near VCM, so the sampled input is weighed against the bits by
    the same charge balance as the bits against each other, preamp and junction charge included. The
    deck's one-LSB step reads 0.2 to 2% lower at the four corners, while the transistors' end codes show
    no such gain error, so it is only printed beside this one.
    """
    return array_lsb(weights) * 2 ** (BITS - 1) / (VREFP - VREFN)


def simulated_side(weights, gain, array, termination=None):
    """The Side of differential weights (volts over the whole reference span, bit 0 first), an attenuation and
    the termination's two steps (differential volts, HIT then LOT). Without the steps the termination weighs
    as much as bit 0."""
    bits = np.asarray(weights, float)[::-1] / (VREFP - VREFN)
    if termination is None:
        hit = lot = bits[-1]
    else:
        hit, lot = termination[0] / (VREFP - VCM), -termination[1] / (VCM - VREFN)
    return Side(bits=bits, gain=gain, array=array, termination_hit=hit, termination_lot=lot)


def weights_log(folder):
    return deck.run("cdac_weights", deck.body(deck.ROOT / "benches" / "cdac_weights.sp"), folder)


def cdac_weights(folder):
    """Residues, weights and attenuation of both cdac sides at this corner, from the cdac_weights deck."""
    return read_weights(weights_log(folder))


def comparator_noise(folder):
    """Input-referred comparator noise in LSB at this corner, from the comparator_noise deck."""
    log = deck.run("comparator_noise", deck.body(deck.ROOT / "benches" / "comparator_noise.sp"), folder)
    return deck.value(log, "noise_lsb")


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the seed set, as signoff writes a sample run."""
    header, switches = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\d+[ \t]*$", r"\g<1>1", header)
    header, seeds = re.subn(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", header)
    if switches != 1 or seeds != 1:
        raise ModelError(f"the header sets MC_MM_SWITCH {switches} times and the seed {seeds} times, not once each")
    return header


def offset_figure(log):
    """The offset in mV that one comparator_offset log prints last."""
    return figure(log, "offset_mv")


def comparator_offset(folder, seed):
    """Offset in mV of the comparator at this corner, from one comparator_offset run with mismatch."""
    text = deck.body(deck.ROOT / "benches" / "comparator_offset.sp")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    log = deck.run(f"comparator_offset_seed{seed}", text, folder, header=mismatch_header(header, seed))
    return offset_figure(log)


def simulations(folder, seeds=OFFSET_SEEDS, workers=WORKERS):
    """The cdac_weights log, the comparator noise and the comparator offsets (mV) of this corner.

    The runs are independent, so they go side by side, one ngspice thread each, which shortens the bench
    wherever cores are free.
    """
    with ThreadPoolExecutor(workers) as pool:
        log = pool.submit(weights_log, folder)
        noise = pool.submit(comparator_noise, folder)
        offsets = [pool.submit(comparator_offset, folder, seed) for seed in seeds]
        return log.result(), noise.result(), np.array([offset.result() for offset in offsets])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        farads_per_um2, shrink_um, coefficient = kit_capacitor(header, "model")
        array = read_array(netlist, farads_per_um2, shrink_um)
        log, noise, offsets_mv = simulations(folder)
        residues, weights, gain = read_weights(log)
        termination, ratios = read_termination(log)
        side = simulated_side(weights, weighed_gain(weights), array, termination)
        mean_mv, sigma_mv = offsets_mv.mean(), offsets_mv.std(ddof=1)
        offsets = offset_draws(mean_mv * 1e-3, sigma_mv * 1e-3, COLUMNS)
        averaged = lowest_sndr(side, noise, temperature, coefficient, farads_per_um2, offsets=offsets)
        single = lowest_sndr(side, noise, temperature, coefficient, farads_per_um2, repeats=False, offsets=offsets)
        offset_free = lowest_sndr(side, noise, temperature, coefficient, farads_per_um2)
        refined = lowest_sndr(side, noise, temperature, coefficient, farads_per_um2, offsets=offsets, refine=True)
        half_step = lowest_sndr(side, noise, temperature, coefficient, farads_per_um2, repeats=False, offsets=offsets,
                                refine=True)
        offset_lsb, gain_pct = column_spread(side, coefficient, farads_per_um2, offsets)
    except (KeyError, ValueError, ModelError, deck.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # weights in LSB of the simulated array
    lsb = array_lsb(weights)
    for bit in range(BITS - 2, -1, -1):
        print(f"weight{bit}_lsb = {weights[bit] / lsb:.6g}")
    print(f"weight_error_lsb = {weight_error_lsb(residues):.4g}")
    print(f"attenuation = {gain:.5g}")
    print(f"attenuation_from_weights = {weighed_gain(weights):.5g}")

    lsb_mv = 1e3 * LSB * weighed_gain(weights)
    print(f"noise_lsb = {noise:.4g}")
    print(f"offset_mean_mv = {mean_mv:.4g}")
    print(f"offset_sigma_mv = {sigma_mv:.4g}")
    print(f"offset_runs = {offsets_mv.size}")
    print(f"offset_sigma_lsb = {sigma_mv / lsb_mv:.4g}")
    print(f"sndr_db = {averaged:.4g}")
    print(f"single_decision_sndr_db = {single:.4g}")
    print(f"averaging_gain_db = {averaged - single:.4g}")
    print(f"offset_free_sndr_db = {offset_free:.4g}")
    print(f"columns = {offset_lsb.size}")
    print(f"column_offset_sigma_lsb = {offset_lsb.std(ddof=1):.4g}")
    print(f"column_offset_max_lsb = {largest(offset_lsb):.4g}")
    print(f"column_gain_sigma_pct = {gain_pct.std(ddof=1):.4g}")
    print(f"column_gain_max_pct = {largest(gain_pct):.4g}")

    # refinement mode
    print(f"termination_ratio = {ratios.mean():.4g}")
    print(f"sndr_refine_db = {refined:.4g}")
    print(f"refine_half_step_sndr_db = {half_step:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
