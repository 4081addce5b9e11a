import numpy as np

from .errors import ModelError


def coherent_sine(samples, cycles, amplitude, rate):
    """Sample times, values and slopes of a sine of exactly `cycles` periods in the record."""
    if samples < 16 or not 0 < cycles < samples / 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is no coherent record")
    if np.gcd(int(samples), int(cycles)) != 1:
        raise ModelError(f"{cycles} cycles and {samples} samples share a factor")
    time = np.arange(samples) / rate
    omega = 2 * np.pi * cycles * rate / samples
    return time, amplitude * np.sin(omega * time), amplitude * omega * np.cos(omega * time)


def tracked(value, slope, resistance, capacitance):
    """Voltage on a capacitor following value through resistance, to first order in R C."""
    return value - resistance * capacitance * slope


def alternate(first, second):
    """Even samples from first, odd samples from second."""
    first = np.asarray(first)
    second = np.asarray(second)
    if first.shape != second.shape:
        raise ModelError("the two records differ in length")
    result = first.copy()
    result[1::2] = second[1::2]
    return result


def sfdr_db(record, cycles):
    """Carrier against the largest other bin up to half the rate, DC left out."""
    record = np.asarray(record, dtype=float)
    if record.size < 16 or not np.all(np.isfinite(record)):
        raise ModelError("the record is too short or not finite")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    carrier = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    spur = others.max()
    if carrier <= 0 or carrier <= spur:
        raise ModelError("the carrier is not the largest tone of the record")
    if spur <= 0:
        raise ModelError("the record has no spur to measure against")
    return float(10 * np.log10(carrier / spur))
