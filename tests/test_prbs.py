import numpy as np
import pytest

from sst_tx import prbs

# first 32 bits from the all-ones seed
FIRST_BITS = {
    7: "00000010000011000010100011110010",
    9: "00000111101111100010111001100100",
}


def runs(bits):
    """Cyclic run lengths of ones and zeros, as {length: count} each."""
    start = int(np.nonzero(bits != bits[-1])[0][0])
    rolled = np.roll(bits, -start)
    edges = np.nonzero(np.diff(rolled))[0] + 1
    pieces = np.split(rolled, edges)
    ones, zeros = {}, {}
    for piece in pieces:
        table = ones if piece[0] else zeros
        table[piece.size] = table.get(piece.size, 0) + 1
    return ones, zeros


@pytest.mark.parametrize("order, length", [(7, 127), (9, 511), (11, 2047)])
def test_period(order, length):
    assert prbs.period(order) == length
    bits = prbs.prbs(order, 3 * length)
    assert np.array_equal(bits[:length], bits[length:2 * length])
    for shift in range(1, length):
        if length % shift == 0:
            assert not np.array_equal(bits[:length], bits[shift:shift + length])


@pytest.mark.parametrize("order", [7, 9, 11])
def test_balance_and_run_lengths(order):
    bits = prbs.prbs(order, prbs.period(order))
    assert int(bits.sum()) == 2 ** (order - 1)
    ones, zeros = runs(bits)
    assert ones.pop(order) == 1
    assert zeros.pop(order - 1) == 1
    assert order not in zeros and order + 1 not in ones
    for length in range(1, order - 1):
        assert ones[length] == zeros[length] == 2 ** (order - 2 - length)


@pytest.mark.parametrize("order", [7, 9])
def test_first_bits_from_all_ones(order):
    expected = np.array([int(c) for c in FIRST_BITS[order]], dtype=np.uint8)
    assert np.array_equal(prbs.prbs(order, 32), expected)
    assert np.array_equal(prbs.prbs(order, 32, seed=(1 << order) - 1), expected)


@pytest.mark.parametrize("order, tap", [(7, 6), (9, 5), (11, 9)])
def test_recurrence(order, tap):
    # x^n + x^k + 1: every bit is the XOR of the bits k and n before it
    bits = prbs.prbs(order, 600).astype(int)
    assert all(bits[i] == bits[i - tap] ^ bits[i - order] for i in range(order, 600))
    assert not all(bits[i] == bits[i - order + tap] ^ bits[i - order] for i in range(order, 600))


def test_other_seed_is_a_shift_of_the_same_sequence():
    reference = prbs.prbs(7, 254)
    other = prbs.prbs(7, 32, seed=0x01)
    shifts = [s for s in range(127) if np.array_equal(reference[s:s + 32], other)]
    assert len(shifts) == 1 and shifts[0] != 0


def test_bad_seed_and_order_refused():
    with pytest.raises(prbs.PrbsError):
        prbs.prbs(7, 10, seed=0)
    with pytest.raises(prbs.PrbsError):
        prbs.prbs(7, 10, seed=0x80)
    with pytest.raises(prbs.PrbsError):
        prbs.prbs(13, 10)
    with pytest.raises(prbs.PrbsError):
        prbs.prbs(9, -1)


# first eight bytes after a restart, as doc/registers.rst gives them for prbs_gen
FIRST_BYTES = {
    (15, False): "00 40 00 30 00 14 00 0F",
    (15, True): "FF BF FF CF FF EB FF F0",
    (31, False): "00 00 00 70 00 00 00 3F",
    (31, True): "FF FF FF 8F FF FF FF C0",
}


@pytest.mark.parametrize("order, inverted", sorted(FIRST_BYTES))
def test_first_bytes_of_the_long_patterns(order, inverted):
    found = " ".join(f"{byte:02X}" for byte in prbs.words(prbs.prbs(order, 64, inverted=inverted), 8))
    assert found == FIRST_BYTES[(order, inverted)]


def test_prbs15_period_and_balance():
    length = prbs.period(15)
    bits = prbs.prbs(15, length + 100)
    assert np.array_equal(bits[:100], bits[length:])
    assert not np.array_equal(bits[:100], bits[length // 3:length // 3 + 100])
    assert int(bits[:length].sum()) == 2 ** 14


@pytest.mark.parametrize("order, tap", [(15, 14), (31, 28)])
def test_long_pattern_recurrence(order, tap):
    bits = prbs.prbs(order, 400).astype(int)
    assert all(bits[i] == bits[i - tap] ^ bits[i - order] for i in range(order, 400))
    assert not all(bits[i] == bits[i - order + tap] ^ bits[i - order] for i in range(order, 400))


@pytest.mark.parametrize("order", [15, 31])
def test_inverted_flips_every_bit(order):
    assert np.array_equal(prbs.prbs(order, 300, inverted=True), 1 - prbs.prbs(order, 300))


def test_short_patterns_are_never_inverted():
    for order in (7, 9, 11):
        with pytest.raises(prbs.PrbsError, match="never sent inverted"):
            prbs.prbs(order, 10, inverted=True)


def test_words_pack_the_first_bit_into_bit_0():
    assert prbs.words([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == [0x8001]
    assert prbs.words([0, 1] * 8, 8) == [0xAA, 0xAA]
    with pytest.raises(prbs.PrbsError):
        prbs.words([1, 0, 1])


def test_prbs_gen_sends_what_the_python_patterns_give(tmp_path):
    # prbs_gen in Icarus: every pattern with prbs_invert at 0 and 1, against sst_tx.prbs
    import subprocess
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    image = tmp_path / "prbs.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(root / "rtl" / "prbs_gen.sv"),
                            str(root / "tests" / "cases" / "prbs_gen_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    sent = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "word":
            sent.setdefault((int(fields[1]), int(fields[2])), []).append(int(fields[4], 16))
    assert len(sent) == 6 and all(len(words) == 8 for words in sent.values())
    orders = {0: 7, 1: 15, 2: 31}
    for (pattern, invert), words in sent.items():
        order = orders[pattern]
        inverted = bool(invert) and order in prbs.INVERTIBLE
        expected = prbs.words(prbs.prbs(order, 16 * 8, inverted=inverted))
        assert words == expected, (order, invert)
