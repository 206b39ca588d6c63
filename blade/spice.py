import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import BladeError


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in [
    Corner("typ", "tt", 1.20, 25),
    Corner("slow", "ss", 1.08, 125),
    Corner("hot", "fs", 1.32, 125),
    Corner("typ_low", "tt", 0.90, 25),
    Corner("slow_low", "ss", 0.81, 125),
]}

# A hung run is a failed run, never a pass. Every deck here finishes in seconds.
RUN_LIMIT_SECONDS = 600

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|"
                   r"could not find a valid modelname|^Undefined parameter|Too (few|many) parameters", re.I | re.M)
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


def kit():
    if "PDK_ROOT" not in os.environ:
        raise BladeError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    if not (folder / "models" / "cornerMOSlv.lib").exists():
        raise BladeError(f"the kit's ngspice models are not in {folder}")
    return folder


def header(corner):
    models = kit() / "models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
                      f".temp {corner.temp}",
                      f".param vdd={corner.vdd}",
                      ""])


def spiceinit():
    """The start-up file: one thread, as every run shares the cores with a pool of others, and the kit's compiled models."""
    osdi = sorted((kit() / "osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      *(f"osdi '{path}'" for path in osdi), ""])


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise BladeError("ngspice is not on PATH; install ngspice 45")
    return found


def run(deck, folder, name="run"):
    """Run a whole deck in its own folder and return what it printed. Any error stops with BladeError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice(), "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=RUN_LIMIT_SECONDS)
    except subprocess.TimeoutExpired:
        raise BladeError(f"ngspice ran past {RUN_LIMIT_SECONDS} s on {path}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or (found := ERROR.search(text)):
        why = found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BladeError(f"ngspice failed on {path} ({why}); see {folder / (name + '.log')}")
    return text


def values(text, *names):
    """The figures printed as 'name = number'. Every name asked for must be there, and finite."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [name for name in names if name.lower() not in found or not math.isfinite(found[name.lower()])]
    if missing:
        raise BladeError(f"ngspice printed no value for {', '.join(missing)}")
    return found
