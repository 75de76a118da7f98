import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tables"

# name: (model section, temperature C)
CORNERS = {
    "typical": ("tt", 27),
    "slow_cold": ("ss", -40),
    "fast_hot": ("ff", 105),
}

SUPPLIES = (1.62, 1.8, 1.98)

VOID_PATTERN = re.compile(r"Error|Fatal|Timestep too small")


class SpiceError(RuntimeError):
    pass


def model_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def header(title, corner):
    section, temperature = CORNERS[corner]
    return [title, f".lib {model_library()} {section}", f".temp {temperature}"]


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def ft_hz(gm, cgg):
    """Transit frequency from transconductance and total gate capacitance."""
    gm = np.asarray(gm, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("gate capacitance must be positive")
    return np.abs(gm) / (2 * math.pi * cgg)


def check_log(text):
    for line in text.splitlines():
        if VOID_PATTERN.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"missing ngspice output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"no data in {path}")
    columns = lines[0].split()
    missing = [name for name in names if name not in columns]
    if missing:
        raise SpiceError(f"{path} lacks {missing}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"garbled number in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise SpiceError(f"ragged rows in {path}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"non-finite value in {path}")
    return {name: data[:, columns.index(name)] for name in names}


def read_results(text, names):
    """Values of lines `RESULT name value` that a deck echoes."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "RESULT":
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise SpiceError(f"garbled result: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"results missing: {missing[:5]}")
    values = {name: found[name] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise SpiceError("non-finite result")
    return values


def run_deck(folder, lines):
    """Write deck.sp in its own folder, run ngspice in batch, return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True
    )
    text = result.stdout + result.stderr
    (folder / "deck.log").write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(text)
    return text


def run_all(jobs, function):
    workers = int(os.environ.get("TABLE_JOBS", os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        stream.write(",".join(columns) + "\n")
        for row in rows:
            stream.write(",".join(format_field(value) for value in row) + "\n")


def format_field(value):
    if isinstance(value, str):
        return value
    return f"{value:.6g}"
