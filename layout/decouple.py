import re
import sys
from pathlib import Path

# nets whose every coupling is kept: the floating top plates and the bottom plates that drive them
KEPT = re.compile(r"(?i)(top|lsbtop|bp[0-8t])")
# the sampler bootstraps BOOT on VIN, so their coupling stays a coupling
KEPT_PAIRS = {frozenset(("BOOT", "VIN"))}
GROUND = "VSS"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnu]?)f?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a capacitance")
    return float(match[1]) * SCALES[match[2]]


def decouple(text, cell):
    """The cell's extracted netlist with parallel devices merged and couplings off the signal path grounded.

    Parallel transistor fingers become one device. MIM units of one size between the same two nets become
    one instance with m and mult set to their count, since the kit's MIM has two inner nodes of its own and
    draws the mismatch of N units only with mult = N; a dummy
    with both plates on one net is left out. A coupling capacitor between two nets that are neither a top
    plate nor a bottom plate becomes one capacitor from each of its nets to ground, so every net keeps its
    whole capacitance. Every coupling into TOP, LSBTOP and the bottom plates, and from BOOT to VIN, stays as
    extracted.
    """
    lines = text.replace("\n+", " ").split("\n")
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"the subcircuit {cell} has no .ends")

    kept, fingers, grounded, mims = [], {}, {}, {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x" and "fet" in line:
            if len(words) < 6:
                raise NetlistError(f"transistor line too short: {line}")
            name, drain, gate, source, bulk, model = words[:6]
            sizes = dict(word.lower().split("=", 1) for word in words[6:])
            if not {"w", "l"} <= sizes.keys():
                raise NetlistError(f"transistor without w and l: {line}")
            key = (frozenset((drain, source)), gate, bulk, model, sizes["l"])
            if key in fingers:
                nodes, merged = fingers[key]
                # a finger drawn the other way round brings its drain junction to the source side
                if nodes[1] != drain:
                    sizes = dict(sizes, ad=sizes.get("as", 0), pd=sizes.get("ps", 0),
                                 **{"as": sizes.get("ad", 0), "ps": sizes.get("pd", 0)})
                for size in ("w", "ad", "as", "pd", "ps"):
                    merged[size] = f"{float(merged.get(size, 0)) + float(sizes.get(size, 0)):.6g}"
            else:
                fingers[key] = ([name, drain, gate, source, bulk, model], sizes)
        elif kind == "x" and "cap_mim" in line:
            if len(words) < 4:
                raise NetlistError(f"MIM line too short: {line}")
            name, first, second, model = words[:4]
            sizes = dict(word.lower().split("=", 1) for word in words[4:])
            if not {"w", "l"} <= sizes.keys():
                raise NetlistError(f"MIM without w and l: {line}")
            count = int(sizes.pop("m", "1"))
            sizes.pop("mult", None)
            if first == second:
                continue
            key = (first, second, model, tuple(sorted(sizes.items())))
            mims[key] = (mims[key][0] if key in mims else name, (mims[key][1] if key in mims else 0) + count)
        elif kind == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line}")
            first, second, value = words[1], words[2], farads(words[3])
            if (KEPT.fullmatch(first) or KEPT.fullmatch(second) or GROUND in (first, second)
                    or frozenset((first.upper(), second.upper())) in KEPT_PAIRS):
                kept.append(line)
                continue
            for net in (first, second):
                grounded[net] = grounded.get(net, 0.0) + value
        else:
            kept.append(line)

    body = kept + [" ".join(nodes) + " " + " ".join(f"{k}={v}" for k, v in sizes.items())
                   for nodes, sizes in fingers.values()]
    body += [f"{name} {first} {second} {model} " + " ".join(f"{k}={v}" for k, v in sizes) + f" m={count} mult={count}"
             for (first, second, model, sizes), (name, count) in mims.items()]
    body += [f"cground{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def main():
    if len(sys.argv) != 4:
        print("usage: decouple.py CELL EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    cell, source, target = sys.argv[1:]
    try:
        text = decouple(Path(source).read_text(), cell)
    except (OSError, NetlistError) as error:
        print(f"decouple: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
