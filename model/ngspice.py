import math
import re
import subprocess
from pathlib import Path

from .errors import ModelError
from .project import measure

FAILURES = re.compile(r"\berror\b:|^\s*fatal|could not find|cannot open|no such file|"
                      r"singular matrix|timestep too small|simulation\(s\) aborted|"
                      r"source stepping failed", re.IGNORECASE)


def write(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


def start(folder, name, text):
    """Start one ngspice run in the background; finish() waits for it."""
    deck = write(folder, name, text)
    log = open(Path(folder) / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        log.close()
        raise ModelError("ngspice is not on PATH") from None
    return process, log


def finish(folder, name, started):
    process, log = started
    status = process.wait()
    log.close()
    return check_log(Path(folder) / f"{name}.log", status)


def run(folder, name, text):
    return finish(folder, name, start(folder, name, text))


def check_log(path, status=0):
    text = Path(path).read_text()
    failed = [line for line in text.splitlines() if FAILURES.search(line)]
    if status != 0 or failed:
        detail = failed[0].strip() if failed else f"exit status {status}"
        raise ModelError(f"ngspice failed on {Path(path).with_suffix('.sp').name} ({detail}), "
                         f"see {path}")
    return text


def printed(text, names, source="ngspice"):
    """Values of 'name = number' lines; every name must be there, once, and finite."""
    values = {}
    for line in text.splitlines():
        key, separator, value = line.partition("=")
        key = key.strip().lower()
        if not separator or key not in names:
            continue
        try:
            number = float(value.split()[0].split(",")[0])
        except (ValueError, IndexError):
            raise ModelError(f"{source}: unreadable value for {key}") from None
        if key in values:
            raise ModelError(f"{source}: {key} printed twice")
        values[key] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)} printed")
    for key, number in values.items():
        if not math.isfinite(number):
            raise ModelError(f"{source}: {key} is not finite")
    return values


def table(path, columns):
    try:
        return measure.read_table(str(path), columns)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
