"""Synthetic NRZ waveforms with known levels, edges and jitter, for the measurement tests."""

import numpy as np


def nrz(bits, ui=400e-12, amplitude=0.2, transition=100e-12, offset=0.0, jitter=0.0, step=2e-12):
    """Differential NRZ of +-amplitude with linear edges of the given 0-100% time.

    Bit k runs from offset + k*ui to offset + (k + 1)*ui. The boundary ahead of
    bit k moves by +jitter for even k and -jitter for odd k.
    """
    bits = np.asarray(bits)
    levels = amplitude * (2.0 * bits - 1.0)
    times, values = [0.0], [levels[0]]
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            at = offset + k * ui + (jitter if k % 2 == 0 else -jitter)
            times += [at - transition / 2, at + transition / 2]
            values += [levels[k - 1], levels[k]]
    end = offset + (bits.size + 1) * ui
    times.append(end)
    values.append(levels[-1])
    time = np.arange(0.0, end, step)
    return time, np.interp(time, times, values)
