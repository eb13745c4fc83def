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
        prbs.prbs(15, 10)
    with pytest.raises(prbs.PrbsError):
        prbs.prbs(9, -1)
