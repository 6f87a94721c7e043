"""Block decks of the model bench, written into the run folder and run in ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# figure names such as settle_error_lsb must not count as errors
FATAL = re.compile(r"^.*(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted).*$", re.M | re.I)


class RunError(Exception):
    pass


def flatten(path):
    """Deck text with its .include lines put in place and $ROOT set."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            lines += flatten(path.parent / words[1].strip("'\"")).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def body(path):
    """Deck without its title line and its closing .end."""
    lines = flatten(path).splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def replace(text, old, new):
    if old not in text:
        raise RunError(f"deck line not found: {old}")
    return text.replace(old, new)


def write(folder, name, title, text):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    for path in (header, netlist, STDCELLS):
        if not Path(path).is_file():
            raise RunError(f"{path} is missing")
    deck = Path(folder) / f"{name}.spice"
    deck.write_text(f"* {title}\n.include {header}\n.include {netlist}\n.include {STDCELLS}\n"
                    f"{text}.end\n")
    return deck


def run(deck):
    """ngspice in batch mode; its log, or RunError on an error or a non-zero exit."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=deck.parent)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    fatal = FATAL.search(text)
    if fatal:
        raise RunError(f"{deck.name}: {fatal[0].strip()}")
    return text
