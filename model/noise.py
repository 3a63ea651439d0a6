"""Output noise of the reference from the block runs' .noise densities."""

import numpy as np

from model.measure import MeasureError, integrated_noise

BAND = (10.0, 1e6)


def output_noise(freq, buffer_out, buffer_in, core_freq, core_density):
    """Densities at VOUT (V per root hertz) of the buffer's own noise and of the core's.

    buffer_out and buffer_in are the output and input-referred densities of the buffer run,
    whose ratio is the buffer's gain from its input to VOUT. The core's density at the
    buffer's input passes through that gain.
    """
    freq = np.asarray(freq, dtype=float)
    buffer_out = np.asarray(buffer_out, dtype=float)
    buffer_in = np.asarray(buffer_in, dtype=float)
    if np.any(buffer_in <= 0):
        raise MeasureError("input-referred buffer noise must be positive")
    gain = buffer_out / buffer_in
    core_freq = np.asarray(core_freq, dtype=float)
    if freq[0] < core_freq[0] * (1 - 1e-9) or freq[-1] > core_freq[-1] * (1 + 1e-9):
        raise MeasureError("the core's spectrum does not span the buffer's")
    core = np.interp(freq, core_freq, np.asarray(core_density, dtype=float))
    return buffer_out, gain * core


def noise_figures(freq, buffer_density, core_density, low=BAND[0], high=BAND[1]):
    buffer_rms = integrated_noise(freq, buffer_density, low, high)
    core_rms = integrated_noise(freq, core_density, low, high)
    total = integrated_noise(freq, np.hypot(buffer_density, core_density), low, high)
    return {"buffer": buffer_rms, "core": core_rms, "total": total}
