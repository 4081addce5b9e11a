import numpy as np

from .errors import ModelError

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def sampled_noise(temperature_c, sampling, feedback):
    """Input-referred kT/C power of both phases' switches, differential.

    Phase 1 leaves kT/Cs on each sampling capacitor and kT/Cf on each reset feedback
    capacitor; the latter reaches the output as kT/Cf and the input through (Cf/Cs)^2.
    """
    if sampling <= 0 or feedback <= 0:
        raise ModelError("capacitances must be positive")
    kt = BOLTZMANN * kelvin(temperature_c)
    return 2 * kt / sampling + 2 * kt * feedback / sampling ** 2


def amplifier_noise(frequency, density, beta, ugf, ratio):
    """Input-referred power of the OTA's noise in the amplify phase.

    The OTA's input density reaches the output as density / beta through the closed loop,
    taken as one pole at the loop's unity-gain frequency, and the input through the gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("the noise density is not a rising, non-negative table")
    if frequency[-1] < 10 * ugf:
        raise ModelError("the noise density stops below ten times the loop bandwidth")
    shape = 1 / (1 + (frequency / ugf) ** 2)
    output = np.trapezoid((density / beta) ** 2 * shape, frequency)
    return output / ratio ** 2


def density_at(frequency, density, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz is outside the noise table")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))
