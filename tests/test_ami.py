import ctypes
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
        results[text] = (init(values, 8, 0, STEP, 4 * STEP, text, ctypes.byref(out), ctypes.byref(handle),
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


# the build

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
