"""Eye height and width of a differential NRZ waveform, with the bits it carries."""

from dataclasses import dataclass

import numpy as np

MIN_CLASS = 4


class EyeError(ValueError):
    pass


@dataclass
class Eye:
    height: float
    width: float
    phase: float
    start: float
    stop: float
    phases: np.ndarray
    opening: np.ndarray
    upper: np.ndarray
    lower: np.ndarray

    @property
    def is_open(self):
        return self.height > 0


def measure(time, value, ui, centres, bits, points=100):
    """Fold the waveform by the UI around each centre and measure the eye.

    Each UI runs from centre - ui/2 to centre + ui/2 and is classified by its
    bit. At every phase the opening is the lowest sample of the ones less the
    highest sample of the zeros. The height is the largest opening, taken in
    the middle of the phases that share it, and the width is the span of
    positive opening around it, in UI, with its ends interpolated between
    phases. A closed eye has a height of zero or less and a width of zero.
    Phases run from 0 to 1 UI across the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    centres = np.asarray(centres, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise EyeError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EyeError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time is not strictly increasing")
    if not (np.isfinite(ui) and ui > 0):
        raise EyeError(f"unit interval {ui} is not positive")
    if centres.ndim != 1 or centres.shape != bits.shape:
        raise EyeError("centres and bits must be 1-D arrays of equal length")
    if not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits hold values other than 0 and 1")
    ones = bits == 1
    if ones.sum() < MIN_CLASS or (~ones).sum() < MIN_CLASS:
        raise EyeError(f"fewer than {MIN_CLASS} ones or zeros to fold")
    if points < 8:
        raise EyeError("too few phases")

    # fold
    phases = np.linspace(0.0, 1.0, points + 1)
    instants = centres[:, None] + (phases[None, :] - 0.5) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EyeError("fold window outside the record")
    samples = np.interp(instants, time, value)
    upper = samples[ones].min(axis=0)
    lower = samples[~ones].max(axis=0)
    opening = upper - lower

    # height and width; a flat top is sampled in its middle
    height = float(opening.max())
    tied = np.flatnonzero(opening >= height - 1e-9 * max(abs(height), 1e-3))
    best = int(tied[np.argmin(np.abs(tied - tied.mean()))])
    if height <= 0:
        phase = float(phases[best])
        return Eye(height, 0.0, phase, phase, phase, phases, opening, upper, lower)
    left = best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = best
    while right < points and opening[right + 1] > 0:
        right += 1
    if left == 0 or right == points:
        raise EyeError("eye is open at the edge of the fold window; centre the window on the eye")
    step = phases[1] - phases[0]
    start = phases[left] - step * opening[left] / (opening[left] - opening[left - 1])
    stop = phases[right] + step * opening[right] / (opening[right] - opening[right + 1])
    return Eye(height, float(stop - start), float(phases[best]), float(start), float(stop),
               phases, opening, upper, lower)


def plot(path, time, value, ui, centres, eye, title, scale=1e3, unit="mV"):
    """Write an eye diagram over two UI, with the measured height and width marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    centres = np.asarray(centres, dtype=float)
    grid = np.linspace(-1.0, 1.0, 161)
    instants = centres[:, None] + grid[None, :] * ui
    keep = (instants[:, 0] >= time[0]) & (instants[:, -1] <= time[-1])
    traces = np.interp(instants[keep], time, value) * scale
    segments = [np.column_stack([grid, trace]) for trace in traces]

    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    axes.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.6, alpha=0.35))
    axes.set_xlim(-1.0, 1.0)
    span = np.abs(traces).max() * 1.1
    axes.set_ylim(-span, span)

    # markers
    offset = eye.phase - 0.5
    best = int(np.argmax(eye.opening))
    if eye.is_open:
        axes.annotate("", xy=(offset, eye.upper[best] * scale),
                      xytext=(offset, eye.lower[best] * scale),
                      arrowprops=dict(arrowstyle="<->", color="tab:red"))
        axes.hlines(0.0, eye.start - 0.5, eye.stop - 0.5, colors="tab:red")
    axes.set_xlabel("time from fold centre (UI)")
    axes.set_ylabel(f"far-end differential ({unit})")
    axes.set_title(f"{title}\nheight {eye.height * scale:.0f} {unit}, width {eye.width:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
