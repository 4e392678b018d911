import numpy as np
import pytest

from rxbench.prbs import prbs


def serial_lfsr(order, tap, count, state):
    # one bit a step, written apart from the block version under test
    out = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        out.append(bit)
    return np.array(out, dtype=np.uint8)


# PRBS7

def test_prbs7_period_and_balance():
    bits = prbs(7, 3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64


def test_prbs7_visits_every_state_once():
    bits = prbs(7, 127 + 6)
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_start_from_all_ones():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs(7, len(expected)).tolist() == expected


def test_prbs7_recurrence():
    bits = np.concatenate(([1] * 7, prbs(7, 500)))
    for n in range(7, bits.size):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]


def test_prbs7_seed_continues_sequence():
    full = prbs(7, 40)
    state = sum(int(full[6 - k]) << k for k in range(7))
    assert np.array_equal(prbs(7, 33, seed=state), full[7:])


# PRBS31

def test_prbs31_start_from_all_ones():
    bits = prbs(31, 34)
    assert bits[:28].tolist() == [0] * 28
    assert bits[28:31].tolist() == [1, 1, 1]
    assert bits[31:34].tolist() == [0, 0, 0]


def test_prbs31_recurrence():
    bits = np.concatenate(([1] * 31, prbs(31, 2000)))
    taken = bits[31:]
    expected = bits[:-31] ^ bits[3:-28]
    assert np.array_equal(taken, expected)


@pytest.mark.parametrize("seed", [1, 0x5A5A5A5A, (1 << 31) - 1])
def test_prbs31_matches_serial_lfsr(seed):
    assert np.array_equal(prbs(31, 3000, seed=seed), serial_lfsr(31, 28, 3000, seed))


def test_prbs7_matches_serial_lfsr():
    assert np.array_equal(prbs(7, 300, seed=0x35), serial_lfsr(7, 6, 300, 0x35))


def test_prbs31_balance():
    ones = prbs(31, 100000).mean()
    assert 0.49 < ones < 0.51


def test_zero_count():
    assert prbs(7, 0).size == 0


# REJECTED INPUT

@pytest.mark.parametrize("order", [0, 6, 8, 9, 15, 23, 32, "7", 7.5, None, True])
def test_rejects_other_orders(order):
    with pytest.raises(ValueError, match="order"):
        prbs(order, 10)


def test_rejects_zero_seed():
    with pytest.raises(ValueError, match="nonzero"):
        prbs(7, 10, seed=0)


@pytest.mark.parametrize("seed", [-1, 1 << 7, 1.5, "1"])
def test_rejects_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs(7, 10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.5, None, "10"])
def test_rejects_bad_count(count):
    with pytest.raises(ValueError, match="count"):
        prbs(7, count)
