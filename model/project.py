import importlib.util
import os
from pathlib import Path

from .errors import ModelError

ROOT = Path(__file__).resolve().parents[1]


def load_measure():
    """The project's transient and loop measurements, from benches/measure.py."""
    path = ROOT / "benches" / "measure.py"
    spec = importlib.util.spec_from_file_location("kaofold_measure", path)
    if spec is None or not path.is_file():
        raise ModelError(f"{path}: no such file")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load_measure()


class Corner:
    """The corner that signoff runs the bench at, from its environment."""

    NAMES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST")

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in self.NAMES if not environment.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; the model runs under signoff")
        self.name = environment["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise ModelError(f"{path}: no such file or folder")
