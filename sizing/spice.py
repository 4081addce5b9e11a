import os
import subprocess
from pathlib import Path

import numpy as np

from .errors import SizingError


def library_line(kit, corner):
    if not os.environ.get("PDK_ROOT"):
        raise SizingError("PDK_ROOT is not set, so the kit's models cannot be found")
    return f".lib $PDK_ROOT/{kit}/libs.tech/combined/sky130.lib.spice {corner}"


def junctions(width):
    # drain and source diffusion 0.29 um long, as drawn for a single finger
    area = 0.29 * width
    perimeter = 2.0 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()
              or "cannot open" in line.lower() or "no such file" in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise SizingError(f"ngspice failed on {deck} ({detail.strip()}), see {log}")
    return log


# wrdata output written with wr_singlescale and wr_vecnames
def read_table(path, columns, rows=None):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise SizingError(f"{path}: empty data file")
    header = lines[0].split()
    if header[1:] != list(columns):
        raise SizingError(f"{path}: columns {header[1:]} differ from the expected {list(columns)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SizingError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise SizingError(f"{path}: ragged or empty data")
    if rows is not None and data.shape[0] != rows:
        raise SizingError(f"{path}: {data.shape[0]} rows where {rows} were expected")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: non-finite value in the data")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(columns)}


# name = value lines from print
def read_print(path, names):
    values = {}
    for line in Path(path).read_text().splitlines():
        key, sep, value = line.partition(" = ")
        if sep and key.strip() in names:
            try:
                values[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise SizingError(f"{path}: unreadable value for {key.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{path}: ngspice printed no {', '.join(missing)}")
    for name, value in values.items():
        if not np.isfinite(value):
            raise SizingError(f"{path}: {name} is not finite")
    return values
