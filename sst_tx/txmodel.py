"""Peak-distortion and statistical model of the sst_tx driver and channel."""

from dataclasses import dataclass, field

import numpy as np
from scipy import ndimage
from scipy.special import ndtr, ndtri

UI = 400e-12
STEP = 1e-12
RANDOM_JITTER = 1.5e-12
NOISE = 1e-3
TARGET = 1e-12

# Cursors smaller than this are lumped with the noise into one Gaussian of the same variance,
# which keeps the exact distribution to the few dozen cursors that matter.
SMALL_CURSOR = 0.3e-3
VOLTAGE_BIN = 0.2e-3


class ModelError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{name} holds a non-finite value")


# Channel

@dataclass
class Channel:
    """Transfer functions from a differential pad voltage to the victim's far end."""
    frequency: np.ndarray
    victim: np.ndarray
    aggressors: tuple

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.victim = np.asarray(self.victim, dtype=complex)
        self.aggressors = tuple(np.asarray(item, dtype=complex) for item in self.aggressors)
        if self.frequency.ndim != 1 or self.frequency.size < 8:
            raise ModelError("channel needs a sweep of eight or more frequencies")
        if self.frequency[0] != 0 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("channel sweep must start at 0 Hz and rise")
        for item in (self.victim,) + self.aggressors:
            if item.shape != self.frequency.shape:
                raise ModelError("transfer and frequency arrays differ in length")
        _finite("channel", self.frequency, self.victim, *self.aggressors)


def pad_transfer(s21, s11):
    """Pad voltage to far-end voltage, S21 / (1 + S11).

    The far end is matched, so this holds whatever the driver's own impedance is, and we
    can take the driver as the pad waveform it makes while driving the channel.
    """
    s21 = np.asarray(s21, dtype=complex)
    s11 = np.asarray(s11, dtype=complex)
    denominator = 1 + s11
    if np.any(np.abs(denominator) < 1e-3):
        raise ModelError("1 + S11 vanishes; the pad is shorted")
    return s21 / denominator


def channel_from_s(frequency, s, victim_near, victim_far, aggressor_near):
    """Channel from S-parameters keyed (out, in) by single-ended port, as sst_tx.channel gives them."""
    from sst_tx.channel import mixed_mode

    victim = pad_transfer(mixed_mode(s, victim_far, victim_near), mixed_mode(s, victim_near, victim_near))
    aggressors = tuple(pad_transfer(mixed_mode(s, victim_far, near), mixed_mode(s, near, near))
                       for near in aggressor_near)
    return Channel(frequency, victim, aggressors)


# Responses on the time grid

def step_ends(time, value):
    """Settled levels before and after a measured step, checked to 2% of its swing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise ModelError("step needs equal time and value arrays of 16 or more points")
    _finite("step", time, value)
    if np.any(np.diff(time) <= 0):
        raise ModelError("step time does not rise")
    span = time[-1] - time[0]
    head = value[time <= time[0] + 0.05 * span]
    tail = value[time >= time[-1] - 0.1 * span]
    low, high = float(np.median(head)), float(np.median(tail))
    swing = high - low
    if abs(swing) < 1e-6:
        raise ModelError("step has no swing")
    if np.ptp(head) > 0.02 * abs(swing) or np.ptp(tail) > 0.02 * abs(swing):
        raise ModelError("step is not settled at its start and end")
    return low, high


def unit_step(time, value):
    """A measured step normalised to 0 before and 1 after, with time from its 50% crossing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low, high = step_ends(time, value)
    swing = high - low
    unit = (value - low) / swing
    above = np.nonzero(unit >= 0.5)[0]
    first = int(above[0])
    if first == 0:
        raise ModelError("step starts above half swing")
    t0, t1 = time[first - 1], time[first]
    u0, u1 = unit[first - 1], unit[first]
    middle = t0 + (t1 - t0) * (0.5 - u0) / (u1 - u0)
    return time - middle, unit


def ramp_step(rise, lead=None, length=2e-9, step=STEP):
    """A linear 0-100% edge of the given duration, centred on t = 0."""
    lead = lead or 200e-12 + rise
    time = np.arange(-lead, length, step)
    return time, np.clip(time / rise + 0.5, 0.0, 1.0)


def far_step(frequency, transfer, step_time, step_value, lead=UI, length=24 * UI, step=STEP):
    """Response to a unit step of the given shape through a transfer function.

    The result is on the grid -lead, -lead + step, ... below length. The derivative of the step
    is filtered in the frequency domain and summed again, so the step itself need not be
    periodic. Above the last frequency of the sweep the transfer is taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    grid = np.arange(-lead, length, step)
    shape = np.interp(grid, step_time, step_value, left=step_value[0], right=step_value[-1])
    slope = np.diff(shape, prepend=shape[0])
    size = 1 << int(np.ceil(np.log2(4 * grid.size)))
    bins = np.fft.rfftfreq(size, step)
    inside = bins <= frequency[-1]
    response = np.zeros(bins.size, dtype=complex)
    response[inside] = (np.interp(bins[inside], frequency, transfer.real)
                        + 1j * np.interp(bins[inside], frequency, transfer.imag))
    filtered = np.fft.irfft(np.fft.rfft(slope, size) * response, size)[:grid.size]
    return grid, np.cumsum(filtered) + shape[0] * transfer[0].real


# Driver

@dataclass
class Levels:
    """Differential pad levels of one setting for a positive bit.

    transition is the settled level of a transition bit. steady is the level the taps give every
    non-transition bit. The lane takes it from an isolated non-transition bit at mid-UI, which
    is where a late shunt gate shows.
    """
    transition: float
    steady: float

    def taps(self):
        """Main and post-cursor weights of a +-1 symbol: c0 d(n) + c1 d(n-1)."""
        if not (np.isfinite(self.transition) and np.isfinite(self.steady)):
            raise ModelError("pad level is not finite")
        if self.transition <= 0:
            raise ModelError(f"transition level {self.transition:.4g} V of a positive bit is not positive")
        return (self.transition + self.steady) / 2, (self.steady - self.transition) / 2

    def deemphasis_db(self):
        return 20 * np.log10(self.steady / self.transition)


@dataclass
class Parameters:
    """Everything the model takes from the block runs of one corner.

    step_time and step_value are the differential pad step of setting 0 into the channel,
    levels the pad levels of each setting, and aggressor_swing the pad swing that
    the bench's aggressor sources copy, with the victim's own edge. dcd is the even UI's
    width less the odd UI's. setting_steps maps a setting to its own pad step (time, value),
    where one was run: dm and dp step one UI apart, so it holds the transition bit and the
    post-cursor with the driver's own timing at that setting, and its own settled levels
    scale it.
    """
    channel: Channel
    step_time: np.ndarray
    step_value: np.ndarray
    levels: dict
    aggressor_swing: float
    dcd: float = 0.0
    ui: float = UI
    source: str = "block runs"
    setting_steps: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.levels:
            raise ModelError("no pad levels")
        for setting, level in self.levels.items():
            try:
                level.taps()
            except ModelError as error:
                raise ModelError(f"setting {setting}: {error}") from None
        if not (np.isfinite(self.aggressor_swing) and self.aggressor_swing >= 0):
            raise ModelError(f"aggressor swing {self.aggressor_swing} is not a level")
        if not (np.isfinite(self.dcd) and abs(self.dcd) < self.ui / 4):
            raise ModelError(f"duty-cycle distortion {self.dcd} s is not under a quarter UI")
        for setting, step in self.setting_steps.items():
            if setting not in self.levels:
                raise ModelError(f"own step of setting {setting}, which has no pad levels")
            if self.levels[setting].steady <= 0:
                raise ModelError(f"setting {setting}: own step with a non-transition level of "
                                 f"{self.levels[setting].steady:.4g} V")
            if len(step) != 2:
                raise ModelError(f"setting {setting}: own step is not a (time, value) pair")
            time, value = (np.asarray(item, dtype=float) for item in step)
            try:
                unit_step(time, value)
            except ModelError as error:
                raise ModelError(f"setting {setting}: {error}") from None
            if value[-1] <= value[0]:
                raise ModelError(f"setting {setting}: own step falls")


@dataclass
class Responses:
    """Symbol responses at the far end for one setting, on one grid.

    even and odd hold the response of a bit in an even or odd UI (they differ only by the
    serializer's duty-cycle distortion). crosstalk holds each aggressor's symbol response with
    its edges at the victim's pad boundaries; a phase shifts it later.
    """
    time: np.ndarray
    even: np.ndarray
    odd: np.ndarray
    crosstalk: tuple
    ui: float = UI

    @property
    def step(self):
        return self.time[1] - self.time[0]


class Model:
    def __init__(self, parameters, step=STEP, length=24 * UI):
        self.parameters = parameters
        ui = parameters.ui
        self.ui = ui
        self.step = step
        time, unit = unit_step(parameters.step_time, parameters.step_value)
        channel = parameters.channel
        self.time, self.victim_step = far_step(channel.frequency, channel.victim, time, unit,
                                               lead=ui, length=length, step=step)
        self.aggressor_steps = [far_step(channel.frequency, transfer, time, unit, lead=ui,
                                         length=length, step=step)[1]
                                for transfer in channel.aggressors]
        self.setting_steps = {}
        self.setting_scales = {}
        for setting, (own_time, own_value) in parameters.setting_steps.items():
            low, high = step_ends(own_time, own_value)
            self.setting_scales[setting] = (high - low) / 2
            own_time, own_unit = unit_step(own_time, own_value)
            self.setting_steps[setting] = far_step(channel.frequency, channel.victim, own_time, own_unit,
                                                   lead=ui, length=length, step=step)[1]
        self._cache = {}

    def _shifted(self, values, delay):
        return np.interp(self.time - delay, self.time, values, left=values[0], right=values[-1])

    def pulse(self, width_change=0.0, start=0.0, far=None):
        """Far-end response to a unit pad pulse from start to start + UI + width_change, made
        of the setting-0 step unless far gives another far-end step."""
        far = self.victim_step if far is None else far
        return self._shifted(far, start) - self._shifted(far, start + self.ui + width_change)

    def responses(self, setting):
        if setting in self._cache:
            return self._cache[setting]
        if setting not in self.parameters.levels:
            raise ModelError(f"no pad levels for setting {setting}")
        level = self.parameters.levels[setting]
        c0, c1 = level.taps()
        dcd = self.parameters.dcd
        quarter = dcd / 4
        if setting in self.setting_steps:
            # The own step already holds both taps and the first UI of a non-transition run, so
            # each bit is a pulse of it scaled by its own settled half swing, not by the taps'
            # non-transition level. Its post-cursor edge stays one UI after the bit's start
            # whatever the dcd.
            own = self.setting_steps[setting]
            scale = self.setting_scales[setting]
            h_even = scale * self.pulse(dcd / 2, -quarter, own)
            h_odd = scale * self.pulse(-dcd / 2, quarter, own)
        else:
            even = self.pulse(dcd / 2, -quarter)
            odd = self.pulse(-dcd / 2, quarter)
            h_even = c0 * even + c1 * self._shifted(odd, self.ui)
            h_odd = c0 * odd + c1 * self._shifted(even, self.ui)
        ui = self.ui
        half = self.parameters.aggressor_swing / 2
        crosstalk = tuple(half * (step - self._shifted(step, ui)) for step in self.aggressor_steps)
        for name, values in [("victim", h_even), ("victim", h_odd)] + [("aggressor", x) for x in crosstalk]:
            peak = np.max(np.abs(values))
            if peak > 0 and max(abs(values[0]), abs(values[-1])) > 1e-3 * peak:
                raise ModelError(f"{name} response has not died out within the record")
        result = Responses(self.time, h_even, h_odd, crosstalk, ui)
        self._cache[setting] = result
        return result

    def settings(self):
        return sorted(self.parameters.levels)


# Cursors

def _sample(time, values, at):
    return np.interp(at, time, values, left=0.0, right=0.0)


def _span(responses):
    time = responses.time
    return int(np.floor((time[0] - 2 * responses.ui) / responses.ui)), \
        int(np.ceil((time[-1] + 2 * responses.ui) / responses.ui))


def victim_cursors(responses, phases, parity):
    """Cursor matrix (phase, k) of a bit sampled at phase after its own start.

    parity 0 samples an even bit, whose neighbours at odd k are odd bits. Column zero is
    the main cursor.
    """
    low, high = _span(responses)
    offsets = np.array([0] + [k for k in range(low, high + 1) if k != 0])
    at = np.asarray(phases, dtype=float)[:, None] + offsets[None, :] * responses.ui
    own = responses.even if parity == 0 else responses.odd
    other = responses.odd if parity == 0 else responses.even
    same = (offsets % 2 == 0)[None, :]
    return np.where(same, _sample(responses.time, own, at), _sample(responses.time, other, at))


def crosstalk_cursors(responses, phases, aggressor_phase):
    """Cursor matrix (phase, m) of every aggressor bit, with aggressor edges aggressor_phase UI late."""
    low, high = _span(responses)
    offsets = np.arange(low, high + 1)
    columns = []
    for values in responses.crosstalk:
        at = (np.asarray(phases, dtype=float)[:, None] + offsets[None, :] * responses.ui
              - aggressor_phase * responses.ui)
        columns.append(_sample(responses.time, values, at))
    if not columns:
        return np.zeros((np.size(phases), 0))
    return np.concatenate(columns, axis=1)


def centre(responses):
    """Middle of the phases where the main cursor is above half its peak, where we centre
    every phase sweep."""
    main = responses.even + responses.odd
    if main.max() <= 0:
        return float(responses.time[np.argmax(main)])
    above = np.nonzero(main >= 0.5 * main.max())[0]
    return float((responses.time[above[0]] + responses.time[above[-1]]) / 2)


def phase_grid(responses, step=None, margin=0.0):
    step = step or responses.step
    middle = centre(responses)
    half = responses.ui / 2 + margin
    return middle + np.arange(-half, half + step / 2, step)


# Peak distortion

@dataclass
class Eye:
    height: float
    width: float
    phase: float
    phases: np.ndarray = field(repr=False)
    heights: np.ndarray = field(repr=False)
    errors: np.ndarray = field(repr=False, default=None)
    even_height: float = None
    odd_height: float = None


def open_span(phases, heights, ui):
    """Width, in UI, of the open region around the highest point, ends interpolated."""
    phases = np.asarray(phases, dtype=float)
    heights = np.asarray(heights, dtype=float)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return 0.0, best
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == heights.size - 1:
        raise ModelError("eye is open across the whole phase sweep")
    start = phases[left] - (phases[left] - phases[left - 1]) * heights[left] / (heights[left] - heights[left - 1])
    stop = phases[right] + (phases[right + 1] - phases[right]) * heights[right] / (heights[right] - heights[right + 1])
    return float((stop - start) / ui), best


def worst_case_eye(responses, aggressor_phase=0.0, phases=None, crosstalk=True):
    """Peak-distortion eye: main cursor less every other cursor's magnitude, both parities."""
    phases = phase_grid(responses, margin=responses.ui / 4) if phases is None else np.asarray(phases)
    spread = 0.0
    if crosstalk:
        spread = np.abs(crosstalk_cursors(responses, phases, aggressor_phase)).sum(axis=1)
    heights = []
    for parity in (0, 1):
        cursors = victim_cursors(responses, phases, parity)
        heights.append(2 * (cursors[:, 0] - np.abs(cursors[:, 1:]).sum(axis=1) - spread))
    heights = np.minimum(*heights)
    width, best = open_span(phases, heights, responses.ui)
    return Eye(float(heights[best]), width, float(phases[best]), phases, heights)


def crosstalk_closure(responses, aggressor_phase, phase):
    """Peak-to-peak closure of the eye by both aggressors at one sampling phase."""
    return float(2 * np.abs(crosstalk_cursors(responses, [phase], aggressor_phase)).sum())


# Statistical eye

def _symbols(pdf, shifts):
    """Distribution of X + c and X - c, equally likely, for each shift c in bins in turn."""
    for shift in shifts:
        if shift == 0:
            continue
        spread = np.zeros_like(pdf)
        spread[shift:] += pdf[:-shift]
        spread[:-shift] += pdf[shift:]
        pdf = 0.5 * spread
    return pdf


def _gaussian(pdf, sigma_bins):
    """Each row convolved with a Gaussian of its own width.

    The kernel is the Gaussian's mass in each bin, so it sums to one and never rings. Widths
    are rounded up to 1% so that rows of nearly equal width share a kernel.
    """
    result = np.empty_like(pdf)
    rounded = np.where(sigma_bins > 0, 1.01 ** np.ceil(np.log(np.maximum(sigma_bins, 1e-9)) / np.log(1.01)), 0.0)
    for sigma in np.unique(rounded):
        rows = rounded == sigma
        if sigma < 1e-3:
            result[rows] = pdf[rows]
            continue
        reach = int(np.ceil(9 * sigma))
        edges = (np.arange(-reach, reach + 2) - 0.5) / sigma
        kernel = np.diff(ndtr(edges))
        result[rows] = ndimage.convolve1d(pdf[rows], kernel / kernel.sum(), axis=1, mode="constant")
    return result


def signal_distribution(cursors, noise, bin_size=VOLTAGE_BIN, small=SMALL_CURSOR, limit=None):
    """Distribution of a one bit's sample, on a voltage grid, for each row of a cursor matrix.

    Column zero is the main cursor (the bit is a one); every other cursor is an independent
    +-1 symbol. Cursors under small are lumped with the noise into one Gaussian.
    Returns (voltages, pdf) with pdf[row, bin] summing to one.
    """
    cursors = np.asarray(cursors, dtype=float)
    _finite("cursor", cursors)
    if not (np.isfinite(noise) and noise >= 0):
        raise ModelError(f"noise {noise} is not a level")
    main = cursors[:, 0]
    others = cursors[:, 1:]
    large = np.abs(others) >= small
    sigma = np.sqrt(noise ** 2 + np.where(large, 0.0, others ** 2).sum(axis=1))
    reach = np.abs(main) + np.where(large, np.abs(others), 0.0).sum(axis=1) + 9 * sigma
    limit = limit or float(reach.max()) + 4 * bin_size
    count = int(np.ceil(limit / bin_size))
    voltages = np.arange(-count, count + 1) * bin_size
    pdf = np.zeros((cursors.shape[0], voltages.size))
    shifts = np.where(large, np.rint(np.abs(others) / bin_size), 0).astype(int)
    for row in range(cursors.shape[0]):
        pdf[row, int(np.rint(main[row] / bin_size)) + count] = 1.0
        pdf[row] = _symbols(pdf[row], shifts[row])
    if np.any(sigma > 0):
        pdf = _gaussian(pdf, sigma / bin_size)
    pdf /= pdf.sum(axis=1, keepdims=True)
    return voltages, pdf


def jitter_weights(step, sigma, reach=8.0):
    """Gaussian weights of sampling-phase offsets on a grid of the given step."""
    if sigma <= 0:
        return np.array([0]), np.array([1.0])
    count = int(np.ceil(reach * sigma / step))
    offsets = np.arange(-count, count + 1)
    edges = (np.arange(-count, count + 2) - 0.5) * step / sigma
    weights = np.diff(ndtr(edges))
    return offsets, weights / weights.sum()


def contour(voltages, pdf, target):
    """Lowest voltage of a one's sample at which its error probability reaches target."""
    cdf = np.cumsum(pdf, axis=1)
    levels = np.empty(pdf.shape[0])
    for row in range(pdf.shape[0]):
        index = int(np.searchsorted(cdf[row], target))
        index = min(max(index, 1), voltages.size - 1)
        below, above = cdf[row, index - 1], cdf[row, index]
        fraction = 0.0 if above == below else (target - below) / (above - below)
        levels[row] = voltages[index - 1] + fraction * (voltages[index] - voltages[index - 1])
    return levels


def statistical_eye(responses, aggressor_phase=0.0, phases=None, noise=NOISE, jitter=RANDOM_JITTER,
                    target=TARGET, bin_size=VOLTAGE_BIN, small=SMALL_CURSOR):
    """Eye where the error probability of even bits and that of odd bits are each at most target,
    with Gaussian noise at the receiver and Gaussian random jitter of the sampling phase.

    Even and odd bits differ by the serializer's duty-cycle distortion, so each parity gets
    its own contour and the eye takes the lower of the two at every phase. Random jitter
    mixes the sample distributions of neighbouring phases, so the phase grid is widened by
    eight sigma at each end. errors is the worse parity's error probability at each phase.
    """
    if not 0 < target < 0.5:
        raise ModelError(f"error probability {target} is not between 0 and 0.5")
    step = responses.step
    phases = phase_grid(responses, margin=responses.ui / 8) if phases is None else np.asarray(phases)
    step = phases[1] - phases[0] if phases.size > 1 else step
    offsets, weights = jitter_weights(step, jitter)
    wide = phases[0] + (np.arange(phases.size + 2 * offsets[-1]) - offsets[-1]) * step
    crosstalk = crosstalk_cursors(responses, wide, aggressor_phase)
    limit = None
    parities = []
    for parity in (0, 1):
        cursors = np.concatenate([victim_cursors(responses, wide, parity), crosstalk], axis=1)
        if limit is None:
            limit = float((np.abs(cursors).sum(axis=1) + 9 * np.sqrt(noise ** 2 + (cursors[:, 1:] ** 2).sum(axis=1))).max())
        voltages, pdf = signal_distribution(cursors, noise, bin_size, small, limit)
        part = ndimage.correlate1d(pdf, weights, axis=0, mode="constant")
        part = part[offsets[-1]:offsets[-1] + phases.size]
        heights = 2 * contour(voltages, part, target)
        errors = part[:, voltages < 0].sum(axis=1) + 0.5 * part[:, voltages == 0].sum(axis=1)
        parities.append((heights, errors))
    (even_heights, even_errors), (odd_heights, odd_errors) = parities
    heights = np.minimum(even_heights, odd_heights)
    width, best = open_span(phases, heights, responses.ui)
    result = Eye(float(heights[best]), width, float(phases[best]), phases, heights,
                 np.maximum(even_errors, odd_errors))
    result.even_height = float(even_heights[best])
    result.odd_height = float(odd_heights[best])
    return result


def gaussian_eye_height(main, noise, target=TARGET):
    """Eye height of a lone main cursor under Gaussian noise, for checks."""
    return 2 * (main + noise * ndtri(target))


# Waveforms for a bit sequence

def waveform(responses, bits, aggressor_bits=(), aggressor_phase=0.0):
    """Far-end waveform of a victim bit sequence and aggressor sequences.

    Bit n of the victim starts at n UI at the pad; bit 0 is an even bit. Bits before the
    sequence are taken as zero symbols (no signal). Returns (time, value), time from the
    first bit's start.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("victim bits must be a non-empty sequence of 0 and 1")
    if len(aggressor_bits) > len(responses.crosstalk):
        raise ModelError(f"{len(aggressor_bits)} aggressor sequences for {len(responses.crosstalk)} aggressors")
    step = responses.step
    per_ui = int(round(responses.ui / step))
    if abs(per_ui * step - responses.ui) > 1e-6 * responses.ui:
        raise ModelError("the UI is not a whole number of grid steps")
    lead = int(round(-responses.time[0] / step))
    length = responses.time.size
    total = (bits.size + 1) * per_ui + length
    value = np.zeros(total)
    symbols = 2.0 * bits - 1
    for n, symbol in enumerate(symbols):
        shape = responses.even if n % 2 == 0 else responses.odd
        value[n * per_ui:n * per_ui + length] += symbol * shape
    for sequence, shape in zip(aggressor_bits, responses.crosstalk):
        sequence = np.asarray(sequence)
        if sequence.ndim != 1 or not np.all((sequence == 0) | (sequence == 1)):
            raise ModelError("aggressor bits must be a sequence of 0 and 1")
        late = np.interp(responses.time - aggressor_phase * responses.ui, responses.time, shape,
                         left=0.0, right=0.0)
        for m, symbol in enumerate(2.0 * sequence[:bits.size + 1] - 1):
            value[m * per_ui:m * per_ui + length] += symbol * late
    time = (np.arange(total) - lead) * step
    return time, value


# Training and the worst aggressor phase

@dataclass
class Choice:
    setting: int
    aggressor_phase: float
    worst: Eye
    statistical: Eye
    closure: float
    crosstalk_free: Eye
    by_setting: dict = field(repr=False, default_factory=dict)
    by_phase: dict = field(repr=False, default_factory=dict)


def worst_phase(model, setting, phases):
    """Aggressor phase that leaves the lowest peak-distortion eye; ties go to the earlier phase."""
    responses = model.responses(setting)
    heights = {float(phase): worst_case_eye(responses, phase).height for phase in phases}
    return min(heights, key=lambda phase: (heights[phase], phase)), heights


def best_setting(scores):
    """Setting with the highest score; ties go to the lower setting."""
    if not scores:
        raise ModelError("no settings to choose from")
    return max(scores, key=lambda setting: (scores[setting], -setting))


def train(model, aggressor_phases=np.arange(16) / 16, search_step=4e-12, search_bin=0.25e-3):
    """Best setting at its worst aggressor phase, judged by the statistical eye height.

    Each setting is taken at the aggressor phase that closes its peak-distortion eye most,
    and scored by a statistical eye on a coarser grid. The chosen setting then gets the full
    statistical eye at its worst phase.
    """
    by_setting = {setting: setting_score(model, setting, aggressor_phases, search_step, search_bin)
                  for setting in model.settings()}
    return assess(model, best_setting(by_setting), aggressor_phases, by_setting)


def setting_score(model, setting, aggressor_phases=np.arange(16) / 16, search_step=4e-12, search_bin=0.25e-3):
    """Training score of one setting: the statistical eye height at its worst aggressor phase, coarse grid."""
    phase, _ = worst_phase(model, setting, aggressor_phases)
    responses = model.responses(setting)
    grid = phase_grid(responses, step=search_step, margin=responses.ui / 4)
    return statistical_eye(responses, phase, grid, bin_size=search_bin).height


def assess(model, setting, aggressor_phases=np.arange(16) / 16, by_setting=None):
    """Every figure of one setting at its worst aggressor phase, as train gives for its choice."""
    phase, by_phase = worst_phase(model, setting, aggressor_phases)
    responses = model.responses(setting)
    worst = worst_case_eye(responses, phase)
    statistical = statistical_eye(responses, phase)
    closure = crosstalk_closure(responses, phase, statistical.phase)
    quiet = worst_case_eye(responses, phase, crosstalk=False)
    return Choice(setting, phase, worst, statistical, closure, quiet, dict(by_setting or {}), by_phase)
