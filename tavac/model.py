"""Behavioural model of TAVAC: split CDAC with VCM-based switching, comparator noise, kT/C and LSB averaging."""

import dataclasses
import os
import re
import sys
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


def ideal_array(unit=19.845e-15, node_parasitic=0.0):
    bridge = 16 * unit / 15
    return Array(msb=unit * np.array([16, 8, 4, 2, 1.0]), lsb=unit * np.array([8, 4, 2, 1.0]), termination=unit,
                 bridge=bridge, node_parasitic=node_parasitic)


def convert(positive, negative, vin, generator=None, noise_lsb=0.0, temperature=300.0, repeats=True):
    """DATA in quarter LSB for each differential input (volts), as the controller forms it."""
    vin = np.asarray(vin, float)
    weights_p, termination_p, top_p = positive.weights()
    weights_n, termination_n, top_n = negative.weights()
    gain_p = weights_p.sum() + termination_p
    gain_n = weights_n.sum() + termination_n
    # every bottom plate leaves its input for vcm, so each top moves opposite to its own input
    difference = (gain_p + gain_n) * vin / 2
    attenuation = (gain_p + gain_n) / 2
    if generator is not None:
        kt_c = np.sqrt(BOLTZMANN * temperature / top_p + BOLTZMANN * temperature / top_n)
        difference = difference + kt_c * generator.standard_normal(vin.shape)
    comparator_sigma = noise_lsb * LSB * attenuation

    def decide():
        if generator is None or comparator_sigma == 0:
            return difference > 0
        return difference + comparator_sigma * generator.standard_normal(vin.shape) > 0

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


def lowest_sndr(array, noise_lsb, temperature, coefficient, farads_per_um2, repeats=True, draws=DRAWS):
    """Lowest SNDR over fixed-seed capacitor draws, each with its own noise."""
    vin = sine_input()
    found = []
    for seed in range(1, draws + 1):
        generator = np.random.default_rng(seed)
        positive = array.drawn(generator, coefficient, farads_per_um2)
        negative = array.drawn(generator, coefficient, farads_per_um2)
        codes = convert(positive, negative, vin, generator, noise_lsb, temperature, repeats)
        found.append(sndr_db(codes / STEPS_PER_LSB))
    return min(found)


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


def comparator_noise(folder):
    """Input-referred comparator noise in LSB at this corner, from the comparator_noise deck."""
    log = deck.run("comparator_noise", deck.body(deck.ROOT / "benches" / "comparator_noise.sp"), folder)
    return deck.value(log, "noise_lsb")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        farads_per_um2, shrink_um, coefficient = kit_capacitor(header, "model")
        array = read_array(netlist, farads_per_um2, shrink_um)
        noise = comparator_noise(folder)
        averaged = lowest_sndr(array, noise, temperature, coefficient, farads_per_um2)
        single = lowest_sndr(array, noise, temperature, coefficient, farads_per_um2, repeats=False)
    except (KeyError, ValueError, ModelError, deck.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"noise_lsb = {noise:.4g}")
    print(f"sndr_db = {averaged:.4g}")
    print(f"single_decision_sndr_db = {single:.4g}")
    print(f"averaging_gain_db = {averaged - single:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
