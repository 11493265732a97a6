#------------------------------------------------------------------------------
# runner.py  ngspice runs and the sign-off environment of the command benches
#------------------------------------------------------------------------------
import glob
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import phalf_model as pm

ROOT = Path(__file__).resolve().parents[1]


class SimulationError(Exception):
    pass


#------------------------------------------------------------------------------
# ngspice runs
#------------------------------------------------------------------------------
def spiceinit(folder):
    """Kit device libraries and one thread, for every run in FOLDER."""
    osdi = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                         "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise SimulationError("no OSDI libraries in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, name):
    """Run DECK in FOLDER as NAME.sp and return its log; any error stops the estimate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice {name} exited with {result.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if re.search(r"\berror\b", lowered) or "timestep too small" in lowered or "stepping failed" in lowered:
            raise SimulationError(f"ngspice {name}: {line.strip()}")
        if "transient op" in lowered:
            raise SimulationError(f"ngspice {name}: the operating point fell back to a transient one")
    if "Using KLU" in log:
        raise SimulationError(f"ngspice {name} used KLU, which gives wrong .noise results")
    return log


def printed(log, names):
    """Values of lines 'name = number' in an ngspice log; each name must be there."""
    values = {}
    for name in names:
        match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not match:
            raise SimulationError(f"ngspice printed no {name}")
        try:
            values[name] = float(match[-1].rstrip(","))
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {match[-1]}, not a number")
        if not math.isfinite(values[name]):
            raise SimulationError(f"ngspice printed {name} = {match[-1]}")
    return values


def read_columns(path, count):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] < count or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: too short, too narrow or not finite")
    return [data[:, index] for index in range(count)]


#------------------------------------------------------------------------------
# Sign-off environment
#------------------------------------------------------------------------------
def corner_units(header_path, netlist_path):
    """Every capacitor unit of both integrators at the header's corner, the netlist ahead of the schematics."""
    header = Path(header_path).read_text()
    section, temp = pm.corner_of_header(header)
    cmim = pm.cmim_model(section, temp)
    texts = [Path(netlist_path).read_text()]
    texts += [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("phalf_integrator1", "phalf_integrator2")]
    return pm.read_units(texts, cmim), temp


def corner_model(header_path, netlist_path):
    units, temp = corner_units(header_path, netlist_path)
    return pm.summed(units), temp


def signoff_environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SimulationError(f"{missing[0]} is not set")
    return [os.environ[name] for name in names]
