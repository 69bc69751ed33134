import os
import re
import shutil
import subprocess
from pathlib import Path

from kuplace.library import CORNERS

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")

# ngspice writes and reads no more than this many lines for one of our decks;
# a longer log means the deck is looping or the model set is wrong
LOG_LIMIT = 20000

# ngspice may print these, fall back to a transient for the operating point and
# still exit 0 with values; a failed stepping counts even when a later method
# converges
NONCONVERGENCE = re.compile(
    r"\b(?:singular|stepping failed|timestep too small|(?:op|solution) failed|no convergence|non-convergence"
    r"|without convergence|convergence problems|iteration limit reached|simulation\(s\) aborted)\b",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    path = pdk_root() / KIT
    if not path.is_dir():
        raise SimulationError(f"{path}: kit not found")
    return path


def corner_header(corner):
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner}")
    spec = CORNERS[corner]
    models = kit_dir() / "libs.tech" / "ngspice" / "models"
    process = spec["process"]
    lines = [
        f"* {corner}: {process}, {spec['vdd']} V, {spec['temp']} C, res {spec['res']}, cap {spec['cap']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{spec['res']}",
        f".lib {models}/cornerCAP.lib cap_{spec['cap']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one ngspice process on one thread in its own folder; return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    spiceinit = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # the warnings that name the cause go to stderr, the closing summary such
    # as "DC solution failed" to stdout, so stderr is searched first
    lines = result.stderr.splitlines() + result.stdout.splitlines()
    unconverged = [line for line in lines if NONCONVERGENCE.search(line)]
    if unconverged:
        raise SimulationError(f"{deck_path}: {unconverged[0].strip()}")
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}; see {name}.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SimulationError(f"{deck_path}: {errors[0].strip()}")
    if log.count("\n") > LOG_LIMIT:
        raise SimulationError(f"{deck_path}: log longer than {LOG_LIMIT} lines")
    return log


def figures(log, names, source="ngspice"):
    """Read 'name = number' lines; every name must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{source}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found
