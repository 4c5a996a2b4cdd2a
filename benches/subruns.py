"""Transistor runs of a command bench, made side by side in the bench's own folder."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def figures(text, names):
    """The named 'name = number' lines of one run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return found


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "subruns"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def read_deck(deck):
    """A bench deck of the project."""
    return (ROOT / deck).read_text()


def expand(text):
    """Project files included by a deck are copied in, with $ROOT filled in as the sign-off tool does."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            lines.append(f"* {line}")
            lines += expand((ROOT / words[1]).read_text()).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def write_deck(where, name, text):
    """The deck behind the corner's model header, the listed cells and the kit's cells."""
    title, body = expand(text).split("\n", 1)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    path = where / f"{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{body}")
    return path


def write_spiceinit(where):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (where / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_all(runs):
    """Runs {name: deck text} at once; returns {name: log text} and a list of problems."""
    where = folder()
    write_spiceinit(where)
    started = {}
    for name, text in runs.items():
        path = write_deck(where, name, text)
        log = open(where / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=where, stdout=log,
                                   stderr=subprocess.STDOUT)
        started[name] = (process, log)

    texts, problems = {}, []
    for name, (process, log) in started.items():
        status = process.wait()
        log.close()
        texts[name] = (where / f"{name}.log").read_text()
        if status != 0:
            problems.append(f"{name} run: ngspice exit {status}")
    return texts, problems
