#!/usr/bin/env python3
"""ilistor model bench"""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import margins  # noqa: E402
import spice  # noqa: E402
import timing  # noqa: E402

SLOPES = HERE / "tt_slopes.json"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"{name} is not set, so the bench was not started by signoff")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    temp = float(environment("SIGNOFF_TEMP"))
    spice.write_spiceinit(folder)

    # DC margins of the extracted column, nominal and 50 mismatch samples
    margins.run(header, netlist, corner, temp, folder)

    # nominal transients, and at tt the transistor sweep
    timing.run_timing(header, netlist, corner, temp, folder)
    arguments = ["--corner", corner, "--temp", f"{temp:g}",
                 "--margins", str(folder / "margins.csv"), "--timing", str(folder / "timing.csv")]
    if corner == "tt":
        timing.run_sweep(header, netlist, folder)
        arguments += ["--sweep", str(folder / "sweep.csv"), "--write-slopes", str(folder / "tt_slopes.json")]
    else:
        arguments += ["--slopes", str(SLOPES)]

    # The datasheet's runs sweep every corner at its own temperature; the
    # model's rows compare the sweep at tt alone, so the figures stay as in CI.
    if corner != "tt" and os.environ.get("MODEL_SWEEP_EVERY_CORNER") == "1":
        timing.run_sweep(header, netlist, folder, temp)

    # fit and figures
    done = subprocess.run([sys.executable, str(HERE / "ilistor.py"), *arguments])
    return done.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
