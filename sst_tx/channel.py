"""Channel measurements: mixed-mode S-parameters from ngspice .ac runs, pulse responses."""

from pathlib import Path

import numpy as np

from sst_tx import spice, wave

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
Z0 = 50.0

# subckt port order, fixed by the lane bench and the transmitter
PORTS = ("vn_p", "vn_n", "vf_p", "vf_n", "a1n_p", "a1n_n", "a1f_p", "a1f_n",
         "a2n_p", "a2n_n", "a2f_p", "a2f_n")

VICTIM_NEAR = ("vn_p", "vn_n")
VICTIM_FAR = ("vf_p", "vf_n")
AGGRESSOR_NEAR = {1: ("a1n_p", "a1n_n"), 2: ("a2n_p", "a2n_n")}


class ChannelError(ValueError):
    pass


def db(value):
    return 20 * np.log10(np.abs(value))


# S-parameters from terminated .ac runs

def s_parameters(runs, source=1.0):
    """S-parameters from one .ac run per driven port, every port terminated in Z0.

    runs maps each driven port to (frequency, {port: complex voltage}), where the
    driven port has an open-circuit source of amplitude source behind its
    termination. Returns (frequency, {(out, in): S}). Runs on different frequency
    grids or with different port sets fail.
    """
    if not runs:
        raise ChannelError("no .ac runs")
    frequency = None
    ports = None
    s = {}
    for driven, (freq, voltages) in runs.items():
        freq = np.asarray(freq, dtype=float)
        if frequency is None:
            frequency, ports = freq, set(voltages)
        elif freq.shape != frequency.shape or not np.allclose(freq, frequency):
            raise ChannelError(f"run driving {driven} is on another frequency grid")
        elif set(voltages) != ports:
            raise ChannelError(f"run driving {driven} records other ports")
        if driven not in voltages:
            raise ChannelError(f"run driving {driven} does not record that port")
        for port, voltage in voltages.items():
            voltage = np.asarray(voltage, dtype=complex)
            if voltage.shape != frequency.shape or not np.all(np.isfinite(voltage)):
                raise ChannelError(f"bad voltage at {port} driving {driven}")
            s[(port, driven)] = 2 * voltage / source - (1.0 if port == driven else 0.0)
    return frequency, s


def mixed_mode(s, out_pair, in_pair):
    """Differential-to-differential S-parameter between two pairs (SDD for 100 ohm ports)."""
    out_p, out_n = out_pair
    in_p, in_n = in_pair
    try:
        return 0.5 * (s[(out_p, in_p)] - s[(out_p, in_n)] - s[(out_n, in_p)] + s[(out_n, in_n)])
    except KeyError as missing:
        raise ChannelError(f"no S-parameter {missing.args[0]}: drive every port of {in_pair}") from None


def at(frequency, value, f):
    """Complex value at frequency f, interpolated in real and imaginary parts."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= f <= frequency[-1]:
        raise ChannelError(f"{f:g} Hz is outside the sweep")
    return complex(np.interp(f, frequency, np.real(value)) + 1j * np.interp(f, frequency, np.imag(value)))


def loss_split(total_db, first_db, second_db):
    """Shares of the total loss left with only one mechanism on, as fractions of the total in dB."""
    values = np.array([total_db, first_db, second_db], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values >= 0):
        raise ChannelError(f"losses must be finite and negative in dB: {values}")
    return first_db / total_db, second_db / total_db


# ngspice runs of the channel

def terminated(sources=None, netlist=NETLIST, skin=1.0, dielectric=1.0, header=None):
    """Deck lines for the channel with every port behind Z0 from its own source, 0 V unless given.

    header is a kit header file to include; the channel itself needs no models.
    """
    sources = sources or {}
    unknown = set(sources) - set(PORTS)
    if unknown:
        raise ChannelError(f"no such ports: {sorted(unknown)}")
    lines = [f".include {header}"] if header else []
    lines += [f".include {netlist}",
              f"xchannel {' '.join(PORTS)} channel skin={skin} dielectric={dielectric}"]
    for port in PORTS:
        lines.append(f"r_{port} {port} s_{port} {Z0}")
        lines.append(f"v_{port} s_{port} 0 {sources.get(port, 'dc 0')}")
    return lines


def ac_deck(driven, points, stop, **params):
    """A deck that drives each port of driven in turn with 1 V behind its termination."""
    lines = ["* channel .ac with every port terminated"]
    lines += terminated({port: "dc 0 ac 0" for port in PORTS}, **params)
    columns = " ".join(f"re(v({port})) im(v({port}))" for port in PORTS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for port in driven:
        lines += [f"alter @v_{port}[acmag] = 1", f"ac lin {points} 0 {stop}",
                  f"wrdata ac_{port}.txt {columns}", f"alter @v_{port}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_ac(path):
    """Port voltages of one run: (frequency, {port: complex voltage})."""
    data = wave.load(path)
    if "frequency" not in data:
        raise ChannelError(f"{path}: no frequency scale")
    voltages = {}
    for port in PORTS:
        real, imag = data.get(f"re(v({port}))"), data.get(f"im(v({port}))")
        if real is None or imag is None:
            raise ChannelError(f"{path}: no column for {port}")
        voltages[port] = real + 1j * imag
    return data["frequency"], voltages


def run_ac(folder, driven, points, stop, corner=None, **params):
    """Run the channel's .ac deck in folder and return (frequency, S-parameters).

    With a corner the kit header of that corner is included, as in a lane deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if corner:
        params["header"] = spice.header_file(corner, folder)
    for port in driven:
        (folder / f"ac_{port}.txt").unlink(missing_ok=True)
    spice.run(ac_deck(driven, points, stop, **params), folder, "ac")
    return s_parameters({port: load_ac(folder / f"ac_{port}.txt") for port in driven})


def pulse_source(amplitude, start, width, rise):
    """PWL source text for one pulse with linear edges of duration rise and width at half amplitude."""
    corners = [(0, 0), (start, 0), (start + rise, amplitude), (start + width, amplitude),
               (start + width + rise, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in corners) + ")"


def run_transient(folder, sources, stop, step=1e-12, corner=None, **params):
    """Transient of the terminated channel; returns the victim's far-end differential voltage."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if corner:
        params["header"] = spice.header_file(corner, folder)
    output = folder / "victim.txt"
    output.unlink(missing_ok=True)
    lines = ["* channel transient with every port terminated"]
    lines += terminated(sources, **params)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop:.6g} 0 {2 * step:.6g}",
              "let victim = v(vf_p) - v(vf_n)", "wrdata victim.txt victim", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "tran")
    data = wave.load(output)
    if "victim" not in data:
        raise ChannelError(f"{output}: no victim column")
    return data["time"], data["victim"]


# pulse responses

def trapezoid_spectrum(frequency, width, rise, start=0.0, amplitude=1.0):
    """Fourier transform of a pulse with linear edges of duration rise (0 to 100%)
    and width at half amplitude, whose first edge begins at start."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + 0.5 * rise + 0.5 * width
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * rise)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_response(frequency, s21, width, rise, start=0.0, amplitude=1.0, points=None):
    """Far-end voltage for a pulse of open-circuit amplitude behind the port impedance.

    frequency must be the uniform grid 0, df, 2 df, ... of an .ac lin sweep from 0.
    The response is periodic in 1/df, so the record must be long enough for the
    pulse to die out. points above 2 (len(frequency) - 1) pad the spectrum with
    zeros for a finer time step. Returns (time, voltage).
    """
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.size < 4 or frequency.shape != s21.shape:
        raise ChannelError("need matching frequency and S21 arrays of four or more points")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise ChannelError("frequency grid must be uniform and start at 0")
    if not np.all(np.isfinite(s21)):
        raise ChannelError("S21 is not finite")
    points = points or 2 * (frequency.size - 1)
    if points < 2 * (frequency.size - 1):
        raise ChannelError("fewer time points than the sweep holds")
    dt = 1.0 / (points * step)
    spectrum = 0.5 * s21 * trapezoid_spectrum(frequency, width, rise, start, amplitude)
    voltage = np.fft.irfft(spectrum, points) / dt
    return np.arange(points) * dt, voltage


def compare(time, value, reference_time, reference_value):
    """Largest difference between a waveform and a reference, as a fraction of the reference's peak.

    The reference is interpolated onto the waveform's time points inside the
    span both cover.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reference_time = np.asarray(reference_time, dtype=float)
    reference_value = np.asarray(reference_value, dtype=float)
    keep = (time >= reference_time[0]) & (time <= reference_time[-1])
    if keep.sum() < 2:
        raise ChannelError("waveform and reference do not overlap")
    peak = np.max(np.abs(reference_value))
    if not np.isfinite(peak) or peak == 0:
        raise ChannelError("reference has no peak")
    error = np.abs(value[keep] - np.interp(time[keep], reference_time, reference_value))
    if not np.all(np.isfinite(error)):
        raise ChannelError("waveform is not finite")
    return float(error.max() / peak)


def steady_peak(time, value, period, periods=2, settle=0.01):
    """Largest magnitude over the last periods of a periodic waveform.

    The same figure over the periods before must agree within settle (relative),
    otherwise the waveform has not reached steady state and the call fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = periods * period
    if time[-1] - time[0] < 2 * span:
        raise ChannelError("record is shorter than two windows")
    last = time >= time[-1] - span
    before = (time >= time[-1] - 2 * span) & ~last
    if last.sum() < 10 or before.sum() < 10:
        raise ChannelError("too few points in a window")
    peak = np.max(np.abs(value[last]))
    earlier = np.max(np.abs(value[before]))
    if not np.isfinite(peak) or peak == 0:
        raise ChannelError("no signal")
    if abs(peak - earlier) > settle * peak:
        raise ChannelError(f"not settled: {earlier:.4g} then {peak:.4g}")
    return float(peak)
