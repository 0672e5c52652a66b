#!/usr/bin/env python3
# ============================================================================
# dz_bench.py  the dz deck with the kit's standard cells as drawn
# ============================================================================
#
# The helper's charge window and the sampler's lock point are set by a few
# hundred picoseconds of standard-cell delay, so this bench simulates the kit's
# cells inside the blocks as their drawn layouts, extracted by Magic with their
# junction areas and wiring (`make extracted`, which runs `signoff extract`).
# ngspice keeps the first definition of a subcircuit, so the extracted cells
# are included after signoff's header and ahead of the blocks' netlist, which
# carries the kit's plain netlists of the same cells. The deck is benches/dz.sp
# and measure.deadzone reads what it writes.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import deadzone  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

DECK      = ROOT / "benches/dz.sp"
EXTRACTED = Path("build/extracted")
KIT_CELL  = re.compile(r"(?mi)^\.subckt\s+(sky130_fd_sc_hd__\w+)")
FIGURE    = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
NGSPICE_ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b.*$|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|measure .* failed|unable to open|could not find")


class BenchError(RuntimeError):
    pass


def drawn_cells(netlist):
    """The extracted netlist of every kit cell that the blocks' netlist defines."""
    cells = sorted(set(KIT_CELL.findall(Path(netlist).read_text())))
    if not cells:
        raise BenchError(f"{netlist} defines no kit cell")
    files = [(EXTRACTED / f"{cell}.spice").resolve() for cell in cells]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("no extracted netlist (run make extracted): " + ", ".join(missing))
    return files


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None

    title, body = DECK.read_text().split("\n", 1)
    lines = [title, f".include {header}",
             *(f'.include "{path}"' for path in drawn_cells(netlist)),
             f".include {netlist}", body]
    (folder / "run.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0 or (found := NGSPICE_ERROR.search(done.stdout)):
        where = f"exit code {done.returncode}" if done.returncode != 0 else found.group(0).strip()
        raise BenchError(f"ngspice failed ({where}); see {folder / 'run.log'}")
    for name, value in FIGURE.findall(done.stdout):
        print(f"{name} = {value}")
    sys.stdout.flush()
    deadzone.main()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deadzone.DeadZoneError, WaveformError) as error:
        print(f"dz_bench: {error}", file=sys.stderr)
        sys.exit(1)
