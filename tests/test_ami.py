import ctypes
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sst_tx import ami, amiparams, txmodel

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "ami" / "sst_tx_taps.txt"
UI = 400e-12
STEP = 1e-12

pytestmark = pytest.mark.xdist_group("ami")


def make_ami(parameters, folder):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "ami", f"AMI_PARAMS={parameters}", f"AMI_DIR={folder}"],
                          capture_output=True, text=True)


def synthetic_rows(delay=0.0):
    rows = []
    for setting in amiparams.SETTINGS:
        level = txmodel.Levels(0.5, 0.5 * (1 - setting / 32))
        main, post = amiparams.taps(level)
        rows.append(amiparams.Row(setting, level.transition, level.steady, main, post,
                                  delay if setting else 0.0))
    return rows


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(PARAMETERS, tmp_path_factory.mktemp("ami"))


@pytest.fixture(scope="module")
def delayed_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ami_delayed")
    path = amiparams.write(folder / "taps.txt", "tt", synthetic_rows(0.25), "a synthetic test table")
    return ami.build(path, folder)


def impulse(size=3000):
    rng = np.random.default_rng(5)
    values = np.zeros(size)
    values[20:420] = rng.normal(size=400)
    return values


# the model in pyibis-ami

def test_model_loads_and_reports_its_setting(library):
    transmitter = ami.Transmitter(library, 10, impulse(), STEP, UI)
    assert "setting 10" in transmitter.message
    assert "(tx_setting 10)" in transmitter.parameters_out()
    corner, _ = amiparams.read(PARAMETERS)
    assert f'(corner "{corner}")' in transmitter.parameters_out()


@pytest.mark.parametrize("setting", [17, -1, 40])
def test_setting_out_of_range_is_refused(library, setting):
    with pytest.raises(ami.AmiError, match=f"tx_setting {setting} is out of range 0 to 16"):
        ami.Transmitter(library, setting, impulse(), STEP, UI)


def test_refusal_returns_zero_from_ami_init(library):
    model = ctypes.CDLL(str(library))
    init = model.AMI_Init
    init.restype = ctypes.c_long
    init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                     ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                     ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    model.AMI_Close.argtypes = [ctypes.c_void_p]
    values = (ctypes.c_double * 8)(*([0.0, 1.0] + [0.0] * 6))
    results = {}
    for text in (b"(sst_tx_ami (tx_setting 17))", b"(sst_tx_ami (tx_setting x))", b"(sst_tx_ami (tx_setting 3))"):
        handle, message, out = ctypes.c_void_p(), ctypes.c_char_p(), ctypes.c_char_p()
        results[text] = (init(values, 8, 0, UI / 4, UI, text, ctypes.byref(out), ctypes.byref(handle),
                              ctypes.byref(message)), message.value.decode())
        model.AMI_Close(handle)
    assert results[b"(sst_tx_ami (tx_setting 17))"][0] == 0
    assert results[b"(sst_tx_ami (tx_setting x))"] == (0, "sst_tx_ami refused: tx_setting x is out of range 0 to 16")
    assert results[b"(sst_tx_ami (tx_setting 3))"][0] == 1


def test_setting_0_returns_the_impulse_it_was_given(library):
    victim, aggressor = impulse(), impulse()[::-1].copy()
    transmitter = ami.Transmitter(library, 0, victim, STEP, UI, aggressors=[aggressor])
    rows = transmitter.impulse()
    assert rows.shape == (2, victim.size)
    scale = np.max(np.abs(victim))
    assert np.max(np.abs(rows[0] - victim)) < 2e-6 * scale
    assert np.max(np.abs(rows[1] - aggressor)) < 2e-6 * scale


def test_setting_16_level_is_the_python_models(library):
    _, table = amiparams.read(PARAMETERS)
    row = table[16]
    transmitter = ami.Transmitter(library, 16, impulse(), STEP, UI)
    bits = np.array([0] * 6 + [1] * 6)
    wave = transmitter.wave(ami.stimulus(bits, 400))
    transition = wave[6 * 400 + 100]
    steady = wave[11 * 400 + 200]
    assert transition == pytest.approx(1.0, abs=1e-5)
    found = 20 * np.log10(steady / transition)
    assert abs(found - row.deemphasis_db()) <= 0.2
    assert found == pytest.approx(row.deemphasis_db(), abs=1e-4)
    assert found < -3


def test_post_cursor_lands_one_ui_and_its_delay_late(delayed_library):
    spike = np.zeros(2000)
    spike[10] = 1.0
    rows = ami.Transmitter(delayed_library, 16, spike, STEP, UI).impulse()
    assert rows[0][10] == pytest.approx(0.75, abs=1e-6)
    assert rows[0][10 + 500] == pytest.approx(-0.25, abs=1e-6)
    assert np.count_nonzero(np.abs(rows[0]) > 1e-9) == 2


def test_getwave_agrees_with_init_and_keeps_its_history(library):
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1])
    stimulus = ami.stimulus(bits, 400)
    spike = np.zeros(1200)
    spike[0] = 1.0
    whole = ami.Transmitter(library, 12, spike, STEP, UI)
    equalised = whole.impulse()[0]
    expected = np.convolve(stimulus, equalised)[:stimulus.size]
    assert np.max(np.abs(whole.wave(stimulus) - expected)) < 1e-9
    pieces = ami.Transmitter(library, 12, spike, STEP, UI)
    assert np.max(np.abs(pieces.wave(stimulus, bits_per_call=3) - expected)) < 1e-9


@pytest.fixture(scope="module")
def table():
    return amiparams.read(PARAMETERS)[1]


GRIDS = [1e-12, 2.5e-12, 5e-12, 10e-12]


def lag_samples(row, step):
    return (1.0 + row.delay) * UI / step


@pytest.mark.parametrize("step", GRIDS)
def test_post_cursor_of_a_unit_impulse_at_every_setting(library, table, step):
    for row in table:
        spike = np.zeros(int(round(3 * UI / step)))
        spike[0] = 1.0
        found = ami.Transmitter(library, row.setting, spike, step, UI).impulse()[0]
        lag = lag_samples(row, step)
        whole = int(np.floor(lag))
        fraction = lag - whole
        expected = np.zeros_like(spike)
        expected[0] = row.main
        expected[whole] += row.post * (1 - fraction)
        expected[whole + 1] += row.post * fraction
        assert np.max(np.abs(found - expected)) < 1e-12, f"setting {row.setting} at {step * 1e12:g} ps"
        assert found[1:].sum() == pytest.approx(row.post, abs=1e-12)
        if row.setting:
            centre = np.sum(np.arange(1, spike.size) * found[1:]) / found[1:].sum()
            assert centre == pytest.approx(lag, abs=1e-6)


def test_post_cursor_on_a_lag_just_over_a_whole_sample(delayed_library):
    # 1.25 UI of 400 ps on a 1 ps grid is 500 samples, which rounds to just over 500
    spike = np.zeros(1200)
    spike[0] = 1.0
    row = ami.Transmitter(delayed_library, 16, spike, STEP, UI).impulse()[0]
    assert row[0] == pytest.approx(0.75, abs=1e-12)
    assert row[499] + row[500] + row[501] == pytest.approx(-0.25, abs=1e-12)
    assert row[500] == pytest.approx(-0.25, abs=1e-9)


# GetWave's output is the stimulus through the same two-sample fractional delay that Init applies,
# so the two paths differ by rounding only (about 1e-16 of a symbol of 1). A sample of slip or a lost
# post-cursor moves an edge by at least 2 |c1| (0.033 at setting 1), far above 1e-12.
@pytest.mark.parametrize("step", GRIDS)
def test_getwave_agrees_with_init_at_every_setting(library, table, step):
    per_ui = int(round(UI / step))
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 0, 0, 1, 0, 1, 0])
    stimulus = ami.stimulus(bits, per_ui)
    for row in table:
        spike = np.zeros(3 * per_ui)
        spike[0] = 1.0
        transmitter = ami.Transmitter(library, row.setting, spike, step, UI)
        expected = np.convolve(stimulus, transmitter.impulse()[0])[:stimulus.size]
        label = f"setting {row.setting} at {step * 1e12:g} ps"
        assert np.max(np.abs(transmitter.wave(stimulus) - expected)) < 1e-12, label
        pieces = ami.Transmitter(library, row.setting, spike, step, UI)
        assert np.max(np.abs(pieces.wave(stimulus, bits_per_call=3) - expected)) < 1e-12, label


# bad input, straight through ctypes

class Raw:
    """The three entry points of a library, called with whatever arguments a test gives."""

    def __init__(self, library):
        self.model = ctypes.CDLL(str(library))
        self.model.AMI_Init.restype = ctypes.c_long
        self.model.AMI_Init.argtypes = [
            ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double, ctypes.c_double,
            ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
            ctypes.POINTER(ctypes.c_char_p)]
        self.model.AMI_GetWave.restype = ctypes.c_long
        self.model.AMI_GetWave.argtypes = [
            ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
            ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
        self.model.AMI_Close.restype = ctypes.c_long
        self.model.AMI_Close.argtypes = [ctypes.c_void_p]
        self.handles = []

    def init(self, values, text=b"(sst_tx_ami (tx_setting 16))", row_size=None, aggressors=0,
             sample_interval=STEP, bit_time=UI):
        handle, message, out = ctypes.c_void_p(), ctypes.c_char_p(), ctypes.c_char_p()
        row_size = values._length_ if row_size is None else row_size
        result = self.model.AMI_Init(values, row_size, aggressors, sample_interval, bit_time, text,
                                     ctypes.byref(out), ctypes.byref(handle), ctypes.byref(message))
        self.handles.append(handle)
        return result, (message.value or b"").decode(), handle

    def get_wave(self, handle, values, size=None):
        clocks = (ctypes.c_double * 8)()
        out = ctypes.c_char_p()
        size = values._length_ if size is None else size
        result = self.model.AMI_GetWave(values, size, clocks, ctypes.byref(out), handle)
        return result, (out.value or b"").decode()

    def close(self):
        return [self.model.AMI_Close(handle) for handle in self.handles]


def spike_values(size=1200):
    values = (ctypes.c_double * size)()
    values[0] = 1.0
    return values


@pytest.fixture
def raw(library):
    model = Raw(library)
    yield model
    assert model.close() == [1] * len(model.handles)


@pytest.mark.parametrize("arguments, message", [
    ({"bit_time": 400.0}, "bit time 400 s is outside 1e-10 to 1e-08 s"),
    ({"bit_time": 4e-12, "sample_interval": 1e-12}, "bit time 4e-12 s is outside"),
    ({"sample_interval": 1e-22}, "gives 4e+12 samples a UI, outside 1 to 100000"),
    ({"sample_interval": 1e-15}, "gives 400000 samples a UI"),
    ({"sample_interval": 1e-9}, "gives 0.4 samples a UI"),
    ({"sample_interval": 0.0}, "sample interval 0 s is not a positive time"),
    ({"sample_interval": -1e-12}, "sample interval -1e-12 s is not a positive time"),
    ({"sample_interval": float("nan")}, "sample interval nan s"),
    ({"bit_time": float("inf")}, "bit time inf s is outside"),
    ({"row_size": 0}, "row_size 0 is not positive"),
    ({"row_size": -5}, "row_size -5 is not positive"),
    ({"aggressors": -1}, "aggressors -1 is negative"),
    ({"row_size": 1 << 61}, "not enough memory for the sizes given"),
    ({"text": None}, "no parameter string"),
    ({"text": b""}, "does not start with '('"),
    ({"text": b"   "}, "does not start with '('"),
    ({"text": b"garbage"}, "does not start with '('"),
    ({"text": b"(sst_tx_ami (tx_Setting 16))"}, "unknown parameter tx_Setting"),
    ({"text": b"(sst_tx_ami (tx_setting 3) (tx_post 1))"}, "unknown parameter tx_post"),
    ({"text": b"(sst_tx (tx_setting 3))"}, "root sst_tx is not sst_tx_ami"),
    ({"text": b"(sst_tx_ami (tx_setting 3)"}, "parentheses of the parameter string are not balanced"),
    ({"text": b"(sst_tx_ami (tx_setting 3)))"}, "text after the parameter tree"),
    ({"text": b"(sst_tx_ami (tx_setting 3)) (sst_tx_ami (tx_setting 4))"}, "text after the parameter tree"),
    ({"text": b"(sst_tx_ami (tx_setting 3) (tx_setting 5))"}, "tx_setting is given twice"),
    ({"text": b"(sst_tx_ami (tx_setting 3) (tx_setting 3))"}, "tx_setting is given twice"),
    ({"text": b"(sst_tx_ami (tx_setting 3 4))"}, "tx_setting takes one integer value"),
    ({"text": b"(sst_tx_ami (tx_setting))"}, "tx_setting takes one integer value"),
    ({"text": b"(sst_tx_ami (tx_setting (value 3)))"}, "tx_setting takes one integer value"),
    ({"text": b'(sst_tx_ami (tx_setting "3"))'}, 'tx_setting "3" is out of range 0 to 16'),
    ({"text": b"(sst_tx_ami (tx_setting 3.0))"}, "tx_setting 3.0 is out of range 0 to 16"),
    ({"text": b"(sst_tx_ami (tx_setting 99999999999999999999))"}, "is out of range 0 to 16"),
    ({"text": b'(sst_tx_ami (tx_setting "3))'}, "a quoted string is not closed"),
    ({"text": b"(sst_tx_ami 3 (tx_setting 3))"}, "stray value 3 under the root"),
    ({"text": b"(sst_tx_ami ())"}, "a branch of the parameter tree has no name"),
    ({"text": b"(" * 100000}, "a branch of the parameter tree has no name"),
    ({"text": b"(sst_tx_ami " + b"(a " * 100000}, "nested too deep"),
])
def test_bad_init_input_is_refused_with_a_message(raw, arguments, message):
    values = spike_values()
    result, text, _ = raw.init(values, **arguments)
    assert result == 0
    assert text.startswith("sst_tx_ami refused: ")
    assert message in text
    assert values[0] == 1.0 and values[400] == 0.0


@pytest.mark.parametrize("text, setting", [
    (b"(sst_tx_ami (tx_setting 3))", 3),
    (b" (sst_tx_ami\n\t(tx_setting  16 )\n) ", 16),
    (b"(sst_tx_ami )", 0),
    (b"(sst_tx_ami)", 0),
])
def test_good_parameter_strings_are_taken(raw, text, setting):
    result, message, _ = raw.init(spike_values(), text)
    assert (result, message) == (1, f"sst_tx_ami: tt taps, setting {setting}")


def test_bad_getwave_input_is_refused_and_the_handle_still_runs(raw):
    result, _, handle = raw.init(spike_values())
    assert result == 1
    block = (ctypes.c_double * 800)(*([1.0] * 800))
    for size, message in ((-1, "wave_size -1 is not positive"), (0, "wave_size 0 is not positive")):
        assert raw.get_wave(handle, block, size) == (0, f"sst_tx_ami refused: {message}")
        assert block[0] == 1.0 and block[799] == 1.0
    result, out = raw.get_wave(handle, None, 800)
    assert (result, out) == (0, "sst_tx_ami refused: no wave")
    result, out = raw.get_wave(handle, block, 1 << 61)
    assert (result, out) == (0, "sst_tx_ami refused: not enough memory for the sizes given")

    # a steady 1 after a run of 0: the main cursor only, then the steady level after 1.33 UI
    result, out = raw.get_wave(handle, block)
    _, table = amiparams.read(PARAMETERS)
    assert result == 1 and out.startswith("(sst_tx_ami (corner")
    assert block[0] == pytest.approx(table[16].main, abs=1e-12)
    assert block[799] == pytest.approx(table[16].main + table[16].post, abs=1e-12)


def test_getwave_on_a_refused_or_missing_handle_is_refused(raw):
    result, _, handle = raw.init(spike_values(), b"garbage")
    assert result == 0
    block = (ctypes.c_double * 400)(*([1.0] * 400))
    assert raw.get_wave(handle, block) == (0, "sst_tx_ami refused: AMI_Init did not succeed on this handle")
    assert block[0] == 1.0
    assert raw.get_wave(None, block)[0] == 0
    assert raw.model.AMI_Close(None) == 0


def test_init_without_a_handle_pointer_is_refused(library):
    model = Raw(library)
    message, out = ctypes.c_char_p(), ctypes.c_char_p()
    result = model.model.AMI_Init(spike_values(), 1200, 0, STEP, UI, b"(sst_tx_ami (tx_setting 1))",
                                  ctypes.byref(out), None, ctypes.byref(message))
    assert (result, message.value) == (0, b"sst_tx_ami refused: no memory handle pointer")


# bad input through pyibis-ami

@pytest.mark.parametrize("sample_interval, bit_time, message", [
    (STEP, 400.0, "bit time 400 s is outside"),
    (1e-22, UI, "samples a UI, outside 1 to 100000"),
])
def test_bad_grid_is_refused_through_pyibis_ami(library, sample_interval, bit_time, message):
    with pytest.raises(ami.AmiError, match=message):
        ami.Transmitter(library, 3, impulse(), sample_interval, bit_time)


@pytest.mark.parametrize("parameters, message", [
    ({"root_name": "sst_tx_ami", "tx_Setting": 16}, "unknown parameter tx_Setting"),
    ({"root_name": "other", "tx_setting": 3}, "root other is not sst_tx_ami"),
    ({"root_name": "sst_tx_ami", "tx_setting": "garbage"}, 'tx_setting "garbage" is out of range'),
    ({"root_name": "sst_tx_ami", "tx_setting": 3, "extra": {"tx_setting": 3}}, "unknown parameter extra"),
])
def test_bad_parameters_are_refused_through_pyibis_ami(library, parameters, message):
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    model = AMIModel(str(library))
    initializer = AMIModelInitializer(parameters)
    initializer.sample_interval = STEP
    initializer.bit_time = UI
    initializer.channel_response = impulse().tolist()
    initializer.row_size = impulse().size
    initializer.num_aggressors = 0
    model.initialize(initializer)
    found = model.msg.decode()
    assert found.startswith("sst_tx_ami refused: ") and message in found
    output, _, returned = model.getWave(np.ones(800), bits_per_call=2)
    assert returned[0] == "sst_tx_ami refused: AMI_Init did not succeed on this handle"
    assert np.all(output == 1.0)


# the build

def symbol_versions(library):
    """Highest version of each of glibc, libstdc++ and the C++ ABI that the library asks for."""
    found = subprocess.run(["objdump", "-T", str(library)], capture_output=True, text=True, check=True).stdout
    highest = {}
    for name, number in re.findall(r"\((GLIBC|GLIBCXX|CXXABI)_([0-9.]+)\)", found):
        version = tuple(int(part) for part in number.split("."))
        highest[name] = max(highest.get(name, version), version)
    return highest


# the host requirement that the datasheet gives for the released library
def test_library_needs_glibc_2_14_and_libstdcxx_3_4_21(library):
    found = symbol_versions(library)
    assert set(found) == {"GLIBC", "GLIBCXX", "CXXABI"}
    assert found["GLIBC"] <= (2, 14) and found["GLIBCXX"] <= (3, 4, 21) and found["CXXABI"] <= (1, 3, 9)


def test_missing_parameter_file_fails_the_build(tmp_path):
    result = make_ami(tmp_path / "none.txt", tmp_path / "out")
    assert result.returncode != 0
    assert "no parameter file" in result.stderr
    assert not (tmp_path / "out" / "sst_tx_ami.so").exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("SST_TX_SETTING( 5,", "SST_TX_SETTING( 5 "), "SST_TX_SETTING"),
    (lambda text: text.replace("SST_TX_SETTING(16,", "SST_TX_SETTING(15,"), "settings must run 0 to 16"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("SST_TX_SETTING(16")),
     "expected 17 settings"),
    (lambda text: text.replace("0.750000, -0.250000", "0.800000, -0.250000"), "taps do not match the levels"),
    (lambda text: text + "garbled line\n", "garbled"),
])
def test_garbled_parameter_file_fails_the_build(tmp_path, change, message):
    path = amiparams.write(tmp_path / "taps.txt", "tt", synthetic_rows(), "a synthetic test table")
    path.write_text(change(path.read_text()))
    result = make_ami(path, tmp_path / "out")
    assert result.returncode != 0
    assert "ami: the model does not build from" in result.stderr
    assert message in result.stdout + result.stderr


def test_the_ami_file_parses_in_pyibis_ami():
    from pyibisami.ami.parser import parse_ami_file_contents

    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(ami.AMI_FILE.read_text())
    assert (errors, warnings) == ([], [])
    assert root == "sst_tx_ami"
    assert reserved["Init_Returns_Impulse"].pvalue and reserved["GetWave_Exists"].pvalue
    setting = specific["tx_setting"]
    assert (setting.pmin, setting.pmax) == (0, 16)


# the parameter file

def test_parameter_file_reads_back(tmp_path):
    table = synthetic_rows(0.1)
    path = amiparams.write(tmp_path / "taps.txt", "slow", table, "a synthetic test table")
    corner, found = amiparams.read(path)
    assert corner == "slow"
    assert found[16].deemphasis_db() == pytest.approx(-6.0206, abs=1e-4)
    assert found[16].delay == pytest.approx(0.1)
    assert path.read_text().startswith("// sst_tx IBIS-AMI taps and levels at slow, written by sst_tx/amiparams.py")


def test_committed_parameter_file_names_its_generator():
    head = PARAMETERS.read_text().splitlines()[:2]
    assert "written by sst_tx/amiparams.py" in head[0]
    assert "model bench" in " ".join(head)


def test_garbled_or_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(amiparams.ParameterError, match="no parameter file"):
        amiparams.read(tmp_path / "none.txt")
    path = amiparams.write(tmp_path / "taps.txt", "tt", synthetic_rows(), "a synthetic test table")
    path.write_text(path.read_text().replace("0.968750", "O.968750"))
    with pytest.raises(amiparams.ParameterError, match="not a number"):
        amiparams.read(path)
    path.write_text("SST_TX_CORNER(tt)\n")
    with pytest.raises(amiparams.ParameterError, match="expected 0 to 16"):
        amiparams.read(path)


def test_taps_are_fractions_of_the_transition_level():
    main, post = amiparams.taps(txmodel.Levels(0.6, 0.3))
    assert (main, post) == pytest.approx((0.75, -0.25))
    assert amiparams.taps(txmodel.Levels(0.6, 0.6)) == pytest.approx((1.0, 0.0))


def pad_step(delay, level, shift=0.0):
    """Pad step of the taps on a 40 ps edge, the post-cursor delay UI beyond one UI."""
    time = np.arange(-300e-12, 3e-9, STEP)
    edge = np.clip((time - shift) / 40e-12 + 0.5, 0.0, 1.0)
    late = np.clip((time - shift - (1 + delay) * UI) / 40e-12 + 0.5, 0.0, 1.0)
    c0, c1 = level.taps()
    return time, c0 * edge + c1 * late


@pytest.mark.parametrize("delay", [0.0, 0.2, 0.35])
def test_post_delay_of_an_own_step(delay):
    level = txmodel.Levels(0.5, 0.25)
    base_time = np.arange(-300e-12, 3e-9, STEP)
    base = np.clip(base_time / 40e-12 + 0.5, 0.0, 1.0)
    own_time, own = pad_step(delay, level, shift=13e-12)
    assert amiparams.post_delay(base_time, base, own_time, own, level) == pytest.approx(delay, abs=0.006)


def test_rows_take_the_delay_from_the_own_step_only():
    level = txmodel.Levels(0.5, 0.25)
    base_time = np.arange(-300e-12, 3e-9, STEP)
    base = np.clip(base_time / 40e-12 + 0.5, 0.0, 1.0)
    levels = {k: txmodel.Levels(0.5, 0.5 * (1 - k / 32)) for k in amiparams.SETTINGS}
    levels[16] = level
    parameters = SimpleNamespace(levels=levels, setting_steps={16: pad_step(0.2, level)},
                                 step_time=base_time, step_value=base, ui=UI)
    table = amiparams.rows(SimpleNamespace(parameters=parameters))
    assert [row.delay for row in table[:16]] == [0.0] * 16
    assert table[16].delay == pytest.approx(0.2, abs=0.006)
    del levels[3]
    with pytest.raises(amiparams.ParameterError, match=r"settings \[3\]"):
        amiparams.rows(SimpleNamespace(parameters=parameters))


# the stimulus

def test_stimulus_levels_and_duty_cycle():
    values = ami.stimulus(np.array([1, 0, 1, 0]), 100, dcd_samples=8)
    assert values[0] == 1 and values[150] == -1 and values[450] == 0
    # even bits start a quarter of the distortion early and end as late, odd bits the other way
    edges = np.nonzero(np.diff(values))[0] + 1
    assert list(edges) == [102, 198, 302, 400]
    assert (302 - 198) - (198 - 102) == 8
    assert np.array_equal(ami.stimulus(np.array([0, 1]), 10)[:20], [-1] * 10 + [1] * 10)


def test_stimulus_refuses_bad_input():
    for bits in (np.array([]), np.array([0, 2]), np.array([[0, 1]])):
        with pytest.raises(ami.AmiError):
            ami.stimulus(bits, 100)
    with pytest.raises(ami.AmiError, match="quarter UI"):
        ami.stimulus(np.array([0, 1]), 100, dcd_samples=100)


def test_missing_library_or_ami_file_fails(tmp_path, library):
    with pytest.raises(ami.AmiError, match="no model library"):
        ami.Transmitter(tmp_path / "none.so", 0, impulse(), STEP, UI)
    broken = tmp_path / "broken.ami"
    broken.write_text(ami.AMI_FILE.read_text().replace("(GetWave_Exists", "(GetWave_Exist"))
    with pytest.raises(ami.AmiError):
        ami.Transmitter(library, 0, impulse(), STEP, UI, ami_file=broken)
    shutil.copy(ami.AMI_FILE, tmp_path / "copy.ami")
    assert ami.Transmitter(library, 0, impulse(), STEP, UI, ami_file=tmp_path / "copy.ami").message
