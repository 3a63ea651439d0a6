"""Figures taken from waveforms, sweeps and spectra, for the model and for the transistors."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that does not hold the figure asked for."""


def _columns(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    size = arrays[0].shape
    if any(a.ndim != 1 or a.shape != size for a in arrays) or arrays[0].size < 2:
        raise MeasureError("columns of unequal length, or fewer than two points")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("a column holds a value that is not a number")
    return arrays


def level_at(time, value, at):
    time, value = _columns(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, value))


def settling_time(time, value, start, level, tolerance, window):
    """Time from start until value stays within tolerance of level, up to start + window.

    The crossing is interpolated between samples. A waveform that never leaves the band
    (no kick) or is still outside it at the end of the window has no settling time.
    """
    time, value = _columns(time, value)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if time[0] > start or time[-1] < start + window:
        raise MeasureError("the waveform does not span the settling window")
    inside = (time >= start) & (time <= start + window)
    t, deviation = time[inside], np.abs(value[inside] - level)
    outside = np.nonzero(deviation > tolerance)[0]
    if outside.size == 0:
        raise MeasureError("the waveform never leaves the tolerance band: no kick found")
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"still outside {tolerance:.3g} at the end of the window")
    d0, d1 = deviation[last], deviation[last + 1]
    crossing = t[last] + (t[last + 1] - t[last]) * (d0 - tolerance) / (d0 - d1)
    return float(crossing - start)


def worst(values):
    """The largest magnitude of a list, with its sign and index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("nothing to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


FLAT_DIVIDER = 5e-3          # the divider's ratio within this of its DC value up to crossover


def divider_doublet(freq, beta):
    """Fit beta_low (1 + s/wz) / (1 + s/wp) to the divider's ratio; returns the ratio well
    above the doublet and the time constant 1/wp, or 1 and 0 for a flat divider."""
    freq = np.asarray(freq, dtype=float)
    beta = np.asarray(beta, dtype=complex)
    if freq.size < 4:
        raise MeasureError("the divider fit needs four points or more")

    # A compensated divider leaves only wiggles of the input gates, which fit no doublet.
    if np.max(np.abs(np.abs(beta) / abs(beta[0]) - 1)) < FLAT_DIVIDER:
        return 1.0, 0.0

    # beta (1 + j f/fp) = b0 (1 + j f/fz) is linear in b0, b0/fz and 1/fp
    columns = np.column_stack([np.ones_like(freq), 1j * freq, -1j * freq * beta])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([beta.real, beta.imag])
    (b0, b0_over_fz, inverse_fp), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (b0 > 0 and b0_over_fz > 0 and inverse_fp > 0):
        raise MeasureError("the divider's ratio fits no doublet")
    fz, fp = b0 / b0_over_fz, 1 / inverse_fp
    return float(fp / fz), float(1 / (2 * math.pi * fp))


def loop_parameters(freq, loop, beta, c_load):
    """DC gain, GBW, effective second pole, phase margin and divider doublet.

    loop is the complex loop gain of the Tian probe and beta the divider's complex ratio,
    tap over fb. The open-loop gain is loop / beta; the two-pole gain
    A0 / ((1 + s/w1)(1 + s/w2)) is fitted to it at the loop's crossover, whose magnitude and
    phase fix w1 and w2, so every pole and zero near crossover is lumped into w2. The
    divider's doublet is fitted from a thousandth of the crossover up to it.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    beta = np.asarray(beta, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.shape != beta.shape or freq.size < 10:
        raise MeasureError("loop gain needs three equal columns of ten points or more")
    if not all(np.all(np.isfinite(a)) for a in (freq, loop, beta)):
        raise MeasureError("loop gain holds a value that is not a number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must rise from above zero")
    beta_dc = float(beta[0].real)
    if not 0 < beta_dc <= 1 or abs(beta[0].imag) > 1e-3 * beta_dc:
        raise MeasureError(f"divider ratio {beta[0]} at the lowest frequency is out of range")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 10:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: no flat gain")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    k = below[0]
    log_f = np.log(freq[k - 1:k + 1])
    log_m = np.log(magnitude[k - 1:k + 1])
    fc = float(np.exp(np.interp(0.0, log_m[::-1], log_f[::-1])))
    log_freq = np.log(freq)
    margin = 180 + float(np.interp(math.log(fc), log_freq, phase))

    gain = loop / beta
    gain_phase = np.degrees(np.unwrap(np.angle(gain)))
    dc_gain = float(abs(gain[0]))
    gain_c = float(np.exp(np.interp(math.log(fc), log_freq, np.log(np.abs(gain)))))
    lag = -float(np.interp(math.log(fc), log_freq, gain_phase))
    if not 90 < lag < 180 or gain_c >= dc_gain:
        raise MeasureError(f"open-loop phase {-lag:.1f} deg at crossover fits no two-pole gain")

    # the two-pole fit: a few rounds settle w1 and w2 to double precision
    f1 = fc * gain_c / dc_gain
    for _ in range(50):
        spare = math.radians(lag) - math.atan(fc / f1)
        if spare <= 0:
            raise MeasureError("open-loop phase at crossover leaves no room for a second pole")
        f2 = fc / math.tan(spare)
        f1 = fc / math.sqrt((dc_gain / gain_c) ** 2 / (1 + (fc / f2) ** 2) - 1)
    gbw = dc_gain * f1

    band = (freq >= fc / 1000) & (freq <= fc)
    ratio, divider_tau = divider_doublet(freq[band], beta[band])
    return {
        "dc_gain": dc_gain,
        "gbw_hz": float(gbw),
        "second_pole_hz": float(f2),
        "crossover_hz": fc,
        "margin_deg": float(margin),
        "beta": beta_dc,
        "beta_fast": beta_dc * ratio if divider_tau > 0 else 0.0,
        "divider_tau": divider_tau,
        "gm": 2 * math.pi * gbw * c_load,
    }


def integrated_noise(freq, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, trapezoids in frequency."""
    freq, density = _columns(freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError("the spectrum does not span the band")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    f, power = freq[inside], density[inside] ** 2
    return float(math.sqrt(np.sum(np.diff(f) * (power[1:] + power[:-1]) / 2)))
