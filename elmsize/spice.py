import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class SpiceError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+(?:at|from|to|with|targ|trig)=\s*{NUMBER})*)\s*$")
NOT_NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*[-+]?(nan|inf)", re.I)
FAILED = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!|(\w+)\s*=\s*failed\b|Error: measure\s+(\w+))", re.I)
ERROR = re.compile(r"^\s*(Error\b|ERROR\b|Fatal\b|error:)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Undefined parameter|Unable to open|could not find|is not a valid|Too (few|many) parameters|"
                   r"IC on non-existent node", re.I)


def values(text):
    """{name: [every value printed as 'name = number']}. A failed measure or an error line raises."""
    found = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            raise SpiceError(f"measure {next(name for name in failed.groups() if name)} failed: {line.strip()}")
        if NOT_NUMBER.match(line):
            raise SpiceError(f"{NOT_NUMBER.match(line)[1]} is not a finite number: {line.strip()}")
        if ERROR.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")
        match = VALUE.match(line)
        if match:
            number = float(match[2])
            if not math.isfinite(number):
                raise SpiceError(f"{match[1]} is not a finite number: {line.strip()}")
            found.setdefault(match[1].lower(), []).append(number)
    return found


def spiceinit(kit):
    """The kit's start-up file with one model thread, as every run here uses."""
    return kit.spiceinit.read_text() + "\nset num_threads=1\n"


def run(deck, folder, kit, expect=(), timeout=1800):
    """Run one deck with ngspice -b in its own folder and return its printed values.

    Every name in expect must be printed, or the run fails.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {folder / 'deck.sp'} in {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    try:
        found = values(log)
    except SpiceError as error:
        raise SpiceError(f"{error}; see {folder / 'run.log'}") from None
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}; see {folder / 'run.log'}")
    return found
