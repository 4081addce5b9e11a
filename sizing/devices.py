from dataclasses import dataclass

import numpy as np

from .errors import SizingError


class ConstantEarly:
    def __init__(self, ua):
        self.ua = ua
        self.length_range = (1e-3, 1e3)

    def __call__(self, length, inversion):
        return self.ua


class EarlyTable:
    def __init__(self, lengths, inversions, ua):
        self.lengths = np.asarray(lengths, dtype=float)
        self.inversions = np.asarray(inversions, dtype=float)
        self.ua = np.asarray(ua, dtype=float)
        if self.ua.shape != (self.lengths.size, self.inversions.size):
            raise SizingError("Ua table shape does not match its lengths and inversion factors")
        if not (np.all(np.isfinite(self.ua)) and np.all(self.ua > 0)):
            raise SizingError("Ua table holds a non-positive or non-finite value")
        if np.any(np.diff(self.lengths) <= 0) or np.any(np.diff(self.inversions) <= 0):
            raise SizingError("Ua table axes must increase")
        self.length_range = (self.lengths[0], self.lengths[-1])

    def __call__(self, length, inversion):
        low, high = self.length_range
        if not low * (1 - 1e-9) <= length <= high * (1 + 1e-9):
            raise SizingError(f"length {length:.3g} um is outside the fitted {low:g} to {high:g} um")
        if not self.inversions[0] <= inversion <= self.inversions[-1]:
            raise SizingError(
                f"inversion factor {inversion:.3g} is outside the fitted "
                f"{self.inversions[0]:g} to {self.inversions[-1]:g}"
            )
        # log-log interpolation of the Early voltage, then back to Ua
        log_if = np.log(inversion)
        early = [np.interp(log_if, np.log(self.inversions), np.log(row * l))
                 for row, l in zip(self.ua, self.lengths)]
        early_voltage = np.exp(np.interp(np.log(length), np.log(self.lengths), early))
        return float(early_voltage / length)


@dataclass
class DeviceModel:
    polarity: str
    kp: float
    n: float
    early: object
    cox: float = None
    model: str = ""
    fit_error: float = 0.0
    window: tuple = ()
    pair_early: object = None

    def ua(self, length, inversion, role="folded"):
        table = self.pair_early if role == "pair" and self.pair_early else self.early
        return table(length, inversion)
