import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


def body(path, root=ROOT):
    """The deck without its title and its cell and model includes, with $ROOT filled in.

    An include of a fixture beside the deck (a file outside cells/) is written out in place, as signoff does.
    """
    path = Path(path)
    kept = []
    for line in path.read_text().split("\n")[1:]:
        include = re.match(r"(?i)\s*\.(include|inc|lib)\s+(\S+)", line)
        if include:
            target = path.parent / include[2].strip("'\"")
            if include[1].lower() != "lib" and Path(include[2]).parent.name != "cells":
                if not target.is_file():
                    raise SimulationError(f"{path}: the fixture {include[2]} is missing")
                kept.append(_lines(target))
            continue
        if line.strip().lower() != ".end":
            kept.append(line)
    return "\n".join(kept).replace("$ROOT", str(root))


def _lines(path):
    return "\n".join(line for line in Path(path).read_text().split("\n") if line.strip().lower() != ".end")


def top_level(root=ROOT):
    """cells/tavac.spice with its controller pointed at the built Icarus image."""
    return (root / "cells" / "tavac.spice").read_text().replace("$ROOT", str(root))


def run(name, text, folder, params=(), minutes=30, header=None):
    """Run header, cells and text at the corner in $SIGNOFF_HEADER, or the header given; return the log. Any error raises."""
    folder = Path(folder)
    if header is None:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = [f"* {name}", header, netlist, *(f".param {key}={value}" for key, value in params), text, ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!", line, re.I)]
    if done.returncode or bad:
        raise SimulationError(f"{deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def value(log, name):
    """The last 'name = number' that a log prints."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if not found:
        raise SimulationError(f"the log prints no {name}")
    return float(found[-1])
