"""Own ngspice runs of the benches, outside sign-off."""

import hashlib
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parents[2]


FAILURE = re.compile(r"^\s*error\b|simulation interrupted|no simulations run|timestep too small|singular matrix"
                     r"|gmin stepping failed|source stepping failed",
                     re.IGNORECASE | re.MULTILINE)


class SimError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(process="tt", vdd=3.3, temp=25.0, res="nom", cap="nom", kit_name="sky130A"):
    """Model and condition lines, with the resistor and capacitor corners set apart from the process."""
    lib = kit.combined_lib(kit_name)
    if (res == "nom") != (cap == "nom"):
        # the kit's rescap files pair typical with typical only
        raise SimError(f"the kit has no model set for res {res} with cap {cap}; set both to nom or neither")
    if res == "nom" and cap == "nom":
        models = [f".lib {lib} {process}"]
    else:
        # the same files as the library's own sections, with res and cap chosen separately
        base = lib.parent
        models = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        models += [f".include {base}/continuous/parameters_{name}.spice"
                   for name in (f"fet_{process}", f"res_{res}", f"cap_{cap}")]
        models += [f".include {base}/continuous/models_{name}.spice"
                   for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        models += [f".include {base}/corners/{process}.spice",
                   f".include {base}/corners/{process}/specialized_cells.spice",
                   f".include {base}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
                   f".include {base}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    return "\n".join(models + [f".param vdd={vdd}", f".temp {temp}", ".option seed=1"])


def compose(deck_text, netlists, head):
    title, _, body = deck_text.partition("\n")
    includes = "\n".join(f".include {Path(path).resolve()}" for path in netlists)
    return f"{title}\n{head}\n{includes}\n{body}" if head else f"{title}\n{includes}\n{body}"


def run_folder(parent, *conditions):
    """A new folder under parent for one run, named after its conditions and ending in a unique part.

    Runs started together with the same conditions still get folders of their own, because
    a shared folder lets one run read the other's output.
    """
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    name = re.sub(r"[^\w.+-]", "-", "_".join(str(condition) for condition in conditions))
    return Path(tempfile.mkdtemp(prefix=f"{name}_", dir=parent))


def file_tag(path):
    """The file's stem and the start of its content's digest, to tell input files apart in a folder name."""
    path = Path(path)
    return f"{path.stem}-{hashlib.sha256(path.read_bytes()).hexdigest()[:8]}"


def command_conditions(environ=os.environ):
    """Header, netlist, run folder, supply, temperature and corner that signoff gives a command bench.

    A missing one raises KeyError with its name.
    """
    return (Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]),
            float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]), environ["SIGNOFF_CORNER"])


def run(deck_text, netlists, folder, process="tt", vdd=3.3, temp=25.0, res="nom", cap="nom", timeout=600):
    """Run one deck with ngspice in its own folder and return the log text."""
    return run_composed(compose(deck_text, netlists, header(process, vdd, temp, res, cap)), folder, timeout)


def run_composed(text, folder, timeout=600):
    """Run a deck that already holds its models and conditions, and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    # one thread for each run, because runs share the cores
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice ran past {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise SimError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log
