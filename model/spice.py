#==============================================================================
# spice.py: runs ngspice decks and reads their printed figures
#==============================================================================

import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROOT = Path(__file__).resolve().parent.parent
SHARED = ROOT / "build" / "shared_runs"
TIMED_OUT = "timed out"
SPICE_SUFFIXES = {".sp", ".spice", ".inc", ".cir", ".lib"}
PATH_TOKEN = re.compile(r"(?<![\w.$])(/[^\s\"'(){}]+)")


class SimulationError(RuntimeError):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


def read_figures(text, names):
    """Values printed as 'name = number'; every name asked for must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError as error:
                raise SimulationError(f"unreadable figure: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("figures not printed: " + ", ".join(missing))
    return {name: values[-1] for name, values in found.items()}


def deck_body(path):
    """A bench deck without its title line and .end, for use after a header."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body)


def simulate(deck, directory, name="model_run", timeout=1800, files=None):
    """Writes deck and its files into directory, runs ngspice in batch mode, returns its log."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (directory / file_name).write_text(text)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
                                capture_output=True, text=True, timeout=timeout,
                                env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice {TIMED_OUT} after {timeout} s on {path}") from error
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}", log)
    for line in log.splitlines():
        if "error" in line.lower() and "simulation(s) aborted" in line.lower():
            raise SimulationError(line.strip(), log)
    return log


#------------------------------------------------------------------------------
# Runs shared between benches
#------------------------------------------------------------------------------

def fingerprint(text, digests=None):
    """Digest of a SPICE text in which every file that it names stands for its own digest.

    Comment lines and the kit's files are left out, and a run folder's path
    drops out, so the same corner header and netlist give the same digest in
    every bench.
    """
    digests = {} if digests is None else digests
    kit = os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/") + "/"

    def digest_of(match):
        token = match.group(1)
        path = Path(token)
        if token.startswith(kit) or not path.is_file():
            return token
        if token not in digests:
            digests[token] = "cycle"
            data = path.read_bytes()
            if path.suffix.lower() in SPICE_SUFFIXES:
                digests[token] = fingerprint(data.decode(), digests)
            else:
                digests[token] = hashlib.sha256(data).hexdigest()
        return digests[token]

    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256(PATH_TOKEN.sub(digest_of, "\n".join(lines)).encode()).hexdigest()


def simulate_shared(deck, directory, name="model_run", timeout=1800, files=None):
    """simulate() once for all benches that ask for the same deck and files.

    The first bench runs the deck in build/shared_runs while the others wait
    on its lock, then read its log and waveforms there. A run that failed
    fails every later request with its own error and log, except a time-out,
    which the next request runs again. Returns the log and the folder.
    """
    files = files or {}
    parts = [deck] + [f"{file_name}\n{text}" for file_name, text in sorted(files.items())]
    folder = SHARED / fingerprint("\n".join(parts))[:24]
    folder.mkdir(parents=True, exist_ok=True)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / f"{name}.shared").write_text(f"{folder}\n")
    complete, failed, log_path = folder / "complete", folder / "failed", folder / f"{name}.log"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if complete.exists():
            return log_path.read_text(), folder
        if failed.exists():
            message = failed.read_text().strip()
            if TIMED_OUT not in message:
                raise SimulationError(message, log_path.read_text() if log_path.exists() else "")
            failed.unlink()
        try:
            log = simulate(deck, folder, name, timeout, files)
        except SimulationError as error:
            failed.write_text(f"{error}\n")
            raise
        complete.write_text(f"first asked for by {directory}\n")
        return log, folder


def run(deck, directory, names, timeout=1800):
    """Runs a deck and returns the figures that it printed."""
    return read_figures(simulate(deck, directory, timeout=timeout), names)


def command(benches, arguments, program, default_folder):
    """Runs one named bench in signoff's folder and turns failures into exit codes."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m {program} " + "|".join(benches), file=sys.stderr)
        return 2
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / default_folder))
    try:
        benches[arguments[0]](directory)
    except (SimulationError, KeyError, OSError) as error:
        print(f"{program} failed: {error}", file=sys.stderr)
        return 1
    return 0


def corner_deck(title, body):
    """A deck at the corner that signoff describes in the environment."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
