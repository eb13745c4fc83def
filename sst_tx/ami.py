"""The built IBIS-AMI model in pyibis-ami: build, load, AMI_Init on an impulse, AMI_GetWave on a stimulus."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
AMI_FILE = ROOT / "ami" / "sst_tx.ami"
LIBRARY = "sst_tx_ami.so"
REFUSED = "sst_tx_ami refused"


class AmiError(RuntimeError):
    pass


def build(parameters, folder):
    """Compile the model from a parameter file into folder with make ami; returns the library."""
    folder = Path(folder).resolve()
    command = ["make", "-s", "-C", str(ROOT), "ami", f"AMI_PARAMS={Path(parameters).resolve()}",
               f"AMI_DIR={folder}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise AmiError(f"make ami failed: {(result.stderr or result.stdout).strip()[-600:]}")
    library = folder / LIBRARY
    if not library.exists():
        raise AmiError(f"make ami left no {library}")
    return library


def reserved_parameters(ami_file=AMI_FILE):
    """Root name and reserved parameters of the .ami file, read by pyibis-ami's parser."""
    from pyibisami.ami.parser import parse_ami_file_contents

    path = Path(ami_file)
    if not path.exists():
        raise AmiError(f"{path}: no .ami file")
    try:
        errors, warnings, root, _, reserved, specific = parse_ami_file_contents(path.read_text())
    except RuntimeError as error:
        raise AmiError(f"{path}: {error}") from None
    if errors or warnings:
        raise AmiError(f"{path}: {'; '.join(errors + warnings)}")
    if "tx_setting" not in specific:
        raise AmiError(f"{path}: no tx_setting parameter")
    return str(root), reserved


class Transmitter:
    """One loaded model at one setting, initialised on an impulse response."""

    def __init__(self, library, setting, impulse, sample_interval, bit_time, aggressors=(), ami_file=AMI_FILE):
        from pyibisami.ami.model import AMIModel, AMIModelInitializer

        library = Path(library)
        if not library.exists():
            raise AmiError(f"{library}: no model library")
        root, reserved = reserved_parameters(ami_file)
        rows = [np.asarray(impulse, dtype=float)] + [np.asarray(row, dtype=float) for row in aggressors]
        size = rows[0].size
        if size < 2 or any(row.shape != (size,) for row in rows):
            raise AmiError("impulse rows must be equal, one-dimensional and longer than one sample")
        self.size = size
        self.model = AMIModel(str(library))
        initializer = AMIModelInitializer({"root_name": root, "tx_setting": setting}, info_params=reserved)
        initializer.sample_interval = float(sample_interval)
        initializer.bit_time = float(bit_time)
        initializer.channel_response = np.concatenate(rows).tolist()
        initializer.row_size = size
        initializer.num_aggressors = len(rows) - 1
        self.model.initialize(initializer)
        message = (self.model.msg or b"").decode(errors="replace")
        if message.startswith(REFUSED) or not message:
            raise AmiError(message or "AMI_Init returned no message")
        self.message = message

    def impulse(self):
        """The impulse rows after AMI_Init, victim first."""
        values = np.array(self.model.initOut)
        return values.reshape(-1, self.size)

    def wave(self, stimulus, bits_per_call=128):
        """A stimulus through AMI_GetWave, in calls of bits_per_call bits."""
        output, _, returned = self.model.getWave(np.asarray(stimulus, dtype=float), bits_per_call=bits_per_call)

        # pyibis-ami drops AMI_GetWave's return value, so a refusal is found by its message
        for text in returned:
            if text.startswith(REFUSED):
                raise AmiError(text)
        if output.size != np.size(stimulus):
            raise AmiError(f"AMI_GetWave returned {output.size} samples for {np.size(stimulus)}")
        return output

    def parameters_out(self):
        return self.model.ami_params_out


def stimulus(bits, samples_per_bit, dcd_samples=0):
    """Ideal NRZ of +-1 symbols, bit n from n UI, every bit whole samples long.

    The edge that starts an even bit comes dcd_samples / 4 early and that of an odd bit as
    late, so even bits are dcd_samples / 2 longer, as the serializer's even UI are.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise AmiError("bits must be a non-empty sequence of 0 and 1")
    if samples_per_bit < 4:
        raise AmiError(f"{samples_per_bit} samples a bit is too coarse")
    quarter = int(round(dcd_samples / 4))
    if 2 * abs(quarter) >= samples_per_bit // 2:
        raise AmiError(f"duty-cycle distortion of {dcd_samples} samples is not under a quarter UI")
    starts = np.arange(bits.size) * samples_per_bit + np.where(np.arange(bits.size) % 2 == 0, -quarter, quarter)
    starts[0] = 0
    values = np.zeros((bits.size + 1) * samples_per_bit)
    symbols = 2.0 * bits - 1
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < bits.size else bits.size * samples_per_bit
        values[start:stop] = symbols[index]
    return values
