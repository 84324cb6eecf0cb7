"""ngspice runs of the model bench"""

import functools
import os
import re
import subprocess
from pathlib import Path


class SimulationError(Exception):
    pass


# lines of a log that void a run
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit",
    re.I | re.M,
)
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)
SEED = re.compile(r"\bseed=\d+")


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        raise SimulationError(f"the IHP SG13G2 kit is not under {root}")
    return kit


def standard_cells():
    path = kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"missing kit file {path}")
    return path


def write_spiceinit(folder):
    """Start-up file for the bench's own runs: one thread and the kit's compiled models.

    A command bench gets no start-up file from signoff, so the runs would
    otherwise find no PSP model.
    """
    models = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled models in {kit_root() / 'libs.tech/ngspice/osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_header(path):
    text = Path(path).read_text()
    if not any(LIB_LINE.match(line) for line in text.splitlines()):
        raise SimulationError(f"{path}: no .lib line, so it names no model section")
    if not SEED.search(text):
        raise SimulationError(f"{path}: no seed option")
    return text


# Every sample asks the same few libraries, so each is read once.
@functools.lru_cache(maxsize=None)
def has_section(library, section):
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {library}: {error.strerror}")
    return re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.I | re.M) is not None


def sample_header(header, seed):
    """The header for one sample: nominal sections for seed 0, else their mismatch variants and the seed."""
    if seed == 0:
        return header
    lines = []
    for line in header.splitlines():
        match = LIB_LINE.match(line)
        if match and has_section(match[1], f"{match[2]}_mismatch"):
            line = f".lib {match[1]} {match[2]}_mismatch"
        elif line.lower().startswith(".option"):
            line = SEED.sub(f"seed={seed}", line)
        lines.append(line)
    if "_mismatch" not in "\n".join(lines):
        raise SimulationError("the header names no section with a mismatch variant")
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Run one deck in batch mode in folder and return its log, or raise on any error line."""
    folder = Path(folder)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    # stderr goes to its own file, because buffered stdout would split its
    # lines and hide an error in the middle of one
    messages = deck.with_suffix(".err")
    with open(log, "w") as handle, open(messages, "w") as errors:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=errors,
                              env=environment)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in (text + "\n" + messages.read_text(errors="replace")).splitlines()
             if ERROR.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return text
