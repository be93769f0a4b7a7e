import pytest

from meas.prbs import prbs7, unwords, words


def test_first_bits_from_all_ones_seed():
    # b[k] = b[k-6] ^ b[k-7] with b[-7..-1] = 1: six zeros, then 1 ^ 0 = 1.
    assert prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_recurrence_x7_x6():
    b = prbs7(300, seed=0x35)
    assert all(b[k] == b[k - 6] ^ b[k - 7] for k in range(7, 300))


def test_period_is_exactly_127_and_balance():
    b = prbs7(127 * 3)
    assert b[:127] == b[127:254] == b[254:]
    for p in range(1, 127):
        assert b[p:p + 127] != b[:127], p
    assert sum(b[:127]) == 64 and b[:127].count(0) == 63


def test_longest_runs_7_ones_6_zeros():
    s = "".join(map(str, prbs7(254)))
    assert "1" * 7 in s and "1" * 8 not in s
    assert "0" * 6 in s and "0" * 7 not in s


def test_other_seed_is_a_rotation():
    a, b = prbs7(127), prbs7(127, seed=0x01)
    assert a != b and any(a[r:] + a[:r] == b for r in range(127))


@pytest.mark.parametrize("n, seed", [(10, 0), (10, 0x80), (10, -1), (0, 0x7F), (-3, 0x7F), (2.0, 0x7F)])
def test_bad_arguments_raise(n, seed):
    with pytest.raises(ValueError):
        prbs7(n, seed)


def test_words_bit0_first_in_time():
    assert words([1] + [0] * 15) == [0x0001]
    assert words([0] * 15 + [1]) == [0x8000]
    assert words([1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1] + [0] * 14) == [0x8003, 0x0002]
    assert words([0, 0, 0, 1], width=4) == [8]


def test_unwords_inverts_words():
    b = prbs7(64)
    assert unwords(words(b, 8), 8) == b
    assert unwords([0x01, 0x80], 8) == [1] + [0] * 14 + [1]


@pytest.mark.parametrize("bits", [[], [1] * 15, [1] * 16 + [0], [2] + [0] * 15, [float("nan")] * 16])
def test_words_bad_input_raises(bits):
    with pytest.raises(ValueError):
        words(bits)


@pytest.mark.parametrize("ws", [[], [256], [-1], [1.5]])
def test_unwords_bad_input_raises(ws):
    with pytest.raises(ValueError):
        unwords(ws, 8)
