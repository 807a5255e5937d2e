import pytest

from meas.prbs import prbs7, prbs31


def test_first_bits_from_all_ones_seed():
    assert prbs7(14) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def test_first_bits_from_seed_one():
    assert prbs7(14, seed=0x01) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_recurrence_holds():
    bits = prbs7(300, seed=0x35)
    assert all(bits[n + 7] == bits[n] ^ bits[n + 1] for n in range(len(bits) - 7))


def test_period_is_127_with_64_ones():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:381]
    assert sum(bits[:127]) == 64
    shortest = next(period for period in range(1, 128) if bits[period:period + 127] == bits[:127])
    assert shortest == 127


def test_every_nonzero_state_appears_once():
    bits = prbs7(127 + 6)
    states = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(states) == 127
    assert (0,) * 7 not in states


def test_zero_count_gives_empty_list():
    assert prbs7(0) == []


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, True])
def test_bad_seed_is_rejected(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.0, "10", None])
def test_bad_count_is_rejected(count):
    with pytest.raises(ValueError):
        prbs7(count)


# PRBS31

def test_prbs31_first_bits_from_all_ones_seed():
    # 31 ones, then 28 zeros while bit n + 3 is still a one, then ones again
    assert prbs31(65) == [1] * 31 + [0] * 28 + [1, 1, 1, 0, 0, 0]


def test_prbs31_first_bits_from_seed_one():
    bits = prbs31(40, seed=0x00000001)
    assert bits[:31] == [0] * 30 + [1]
    assert bits[31:40] == [0] * 9


def test_prbs31_recurrence_holds():
    bits = prbs31(2000, seed=0x2468ACE1)
    assert all(bits[n + 31] == bits[n] ^ bits[n + 3] for n in range(len(bits) - 31))


def test_prbs31_differs_from_the_x31_x3_mirror():
    # the mirrored taps (bit n + 31 = bit n XOR bit n + 28) give another sequence from the same seed
    bits = prbs31(200)
    assert any(bits[n + 31] != bits[n] ^ bits[n + 28] for n in range(len(bits) - 31))


def test_prbs31_is_balanced_over_a_long_run():
    bits = prbs31(100000)
    assert abs(sum(bits) - 50000) < 1000


@pytest.mark.parametrize("seed", [0, 0x80000000, -1, 2.5, False])
def test_prbs31_bad_seed_is_rejected(seed):
    with pytest.raises(ValueError):
        prbs31(10, seed=seed)


@pytest.mark.parametrize("count", [-3, 1.0, "31", None])
def test_prbs31_bad_count_is_rejected(count):
    with pytest.raises(ValueError):
        prbs31(count)
