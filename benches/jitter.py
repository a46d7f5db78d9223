# Jitter spectra and integrals
import math

import numpy as np


def time_error_psd(errors_s, rate_hz, segments=8):
    """One-sided Welch PSD (s^2/Hz) of time errors sampled at rate_hz.

    The series is cut into `segments` Hann-windowed pieces that overlap by
    half, and each piece loses its mean and linear trend. The DC bin is left
    out, so every frequency returned is positive and the last is rate_hz / 2.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or not len(errors):
        raise ValueError("time errors must be a non-empty series")
    if not np.all(np.isfinite(errors)):
        raise ValueError("time errors hold a NaN or infinite value")
    if not (math.isfinite(rate_hz) and rate_hz > 0):
        raise ValueError(f"sample rate must be positive, not {rate_hz}")
    if int(segments) != segments or segments < 1:
        raise ValueError(f"segments must be a positive whole number, not {segments}")

    # size the half-overlapping segments
    length = 2 * len(errors) // (segments + 1) if segments > 1 else len(errors)
    length -= length % 2
    if length < 8:
        raise ValueError(f"{len(errors)} samples are too few for {segments} segments")
    step = length // 2 if segments > 1 else length
    window = np.hanning(length + 1)[:-1]
    ramp = np.arange(length) - (length - 1) / 2

    # average the windowed periodograms
    power = np.zeros(length // 2 + 1)
    for index in range(segments):
        piece = errors[index * step:index * step + length]
        piece = piece - piece.mean()
        piece = piece - ramp * (ramp @ piece) / (ramp @ ramp)
        power += np.abs(np.fft.rfft(window * piece)) ** 2
    power /= segments * rate_hz * (window @ window)

    # fold the negative frequencies in
    power[1:-1] *= 2
    frequency = np.arange(length // 2 + 1) * rate_hz / length
    return frequency[1:], power[1:]


def phase_psd(psd_s2_per_hz, carrier_hz):
    """Phase PSD (rad^2/Hz) of a carrier from its time-error PSD."""
    if not (math.isfinite(carrier_hz) and carrier_hz > 0):
        raise ValueError(f"carrier must be positive, not {carrier_hz}")
    return (2 * math.pi * carrier_hz) ** 2 * np.asarray(psd_s2_per_hz, dtype=float)


def ssb_dbc(phase_rad2_per_hz):
    """Single-sideband phase noise L (dBc/Hz) from the one-sided phase PSD."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(phase_rad2_per_hz, dtype=float) / 2)


def value_at(frequency, psd, point):
    """PSD at a point inside the data, interpolated in log-log.

    Falls back to a straight line where a neighbour is zero, because the
    logarithm of a detrended DC bin or of an empty bin is not defined.
    """
    index = int(np.searchsorted(frequency, point))
    if frequency[index] == point:
        return float(psd[index])
    low_f, high_f = frequency[index - 1], frequency[index]
    low_p, high_p = psd[index - 1], psd[index]
    if min(low_f, low_p, high_p) <= 0:
        return float(low_p + (high_p - low_p) * (point - low_f) / (high_f - low_f))
    share = math.log(point / low_f) / math.log(high_f / low_f)
    return float(math.exp(math.log(low_p) + share * math.log(high_p / low_p)))


def integrate(frequency_hz, psd, low_hz, high_hz):
    """Trapezoid integral of a PSD over [low_hz, high_hz]."""
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(psd, dtype=float)

    # check the data and the band
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise ValueError(f"frequency {frequency.shape} and PSD {density.shape} must be series of one length")
    if len(frequency) < 2:
        raise ValueError(f"{len(frequency)} points are too few to integrate")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or PSD holds a NaN or infinite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise strictly")
    if np.any(density < 0):
        raise ValueError("a PSD cannot be negative")
    if not (math.isfinite(low_hz) and math.isfinite(high_hz) and low_hz < high_hz):
        raise ValueError(f"band {low_hz} to {high_hz} Hz is empty")
    if low_hz < frequency[0] or high_hz > frequency[-1]:
        raise ValueError(f"band {low_hz:g} to {high_hz:g} Hz leaves the data "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # add the interpolated ends
    inside = (frequency > low_hz) & (frequency < high_hz)
    points = np.concatenate(([low_hz], frequency[inside], [high_hz]))
    values = np.concatenate(([value_at(frequency, density, low_hz)], density[inside],
                             [value_at(frequency, density, high_hz)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def rms_jitter_s(frequency_hz, psd_s2_per_hz, low_hz=10e3, high_hz=25e6):
    """Rms jitter (s) of a one-sided time-error PSD over the band."""
    return math.sqrt(integrate(frequency_hz, psd_s2_per_hz, low_hz, high_hz))
