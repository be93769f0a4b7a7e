import pytest

from meas.compare import align_and_count, align_words
from meas.prbs import prbs7, words

SENT = prbs7(254)


def delayed(bits, shift, fill=0):
    return [fill] * shift + list(bits)


def flip(bits, where):
    out = list(bits)
    for k in where:
        out[k] ^= 1
    return out


def test_finds_latency_and_counts_errors():
    rx = flip(delayed(SENT, 5), [5, 100, 258])
    assert align_and_count(SENT, rx, max_shift=20, min_compared=127) == (5, 3, 254)


@pytest.mark.parametrize("shift", [2, 9])      # best near either end of the search
def test_best_shift_either_side(shift):
    rx = flip(delayed(SENT, shift, fill=1), [shift + 10])
    assert align_and_count(SENT, rx, 12, 200) == (shift, 1, 254)


def test_best_is_by_error_rate_not_count():
    # 12 errors in 120 bits at the true shift 2; at shift 100 a 22-bit
    # overlap holds only 9 errors, fewer in count but a far higher rate.
    sent = SENT[:120]
    rx = flip(delayed(sent, 2), range(7, 122, 10))
    assert align_and_count(sent, rx, len(rx) - 20, 20) == (2, 12, 120)


def test_overlap_shortens_with_shift():
    rx = delayed(SENT[:200], 7)                 # received ends early
    assert align_and_count(SENT, rx, 10, 150) == (7, 0, 200)


def test_receiver_leading_is_not_a_negative_shift():
    s, e, n = align_and_count(SENT, SENT[3:], 10, 127)
    assert e > 0.3 * n                          # no shift >= 0 matches


def test_constant_patterns_raise():
    with pytest.raises(ValueError, match="constant"):
        align_and_count([0] * 200, [0] * 200, 0, 127)
    with pytest.raises(ValueError):
        align_and_count([1] * 200, [1] * 210, 5, 127)


def test_periodic_pattern_is_ambiguous():
    clock = [0, 1] * 100
    with pytest.raises(ValueError, match="ambiguous"):
        align_and_count(clock, clock + [0, 1], 4, 127)


def test_prbs_period_makes_long_searches_ambiguous():
    # shifts 5 and 5 + 127 both match exactly: keep max_shift below 127
    rx = delayed(SENT, 5)
    assert align_and_count(SENT, rx, 126, 127) == (5, 0, 254)
    with pytest.raises(ValueError, match="ambiguous"):
        align_and_count(SENT, rx, 132, 127)


def test_too_few_bits_raises():
    with pytest.raises(ValueError, match="compares"):
        align_and_count(SENT[:100], SENT[:100], 3, 127)
    with pytest.raises(ValueError):
        align_and_count(SENT, SENT[:126], 0, 127)


@pytest.mark.parametrize("sent, rx, ms, mc", [
    ([], SENT, 3, 1), (SENT, [], 3, 1), (SENT[:-1] + [2], SENT, 3, 1),
    (SENT, SENT[:-1] + [float("nan")], 3, 1), (SENT, SENT, -1, 1), (SENT, SENT, 3, 0),
])
def test_bad_input_raises(sent, rx, ms, mc):
    with pytest.raises(ValueError):
        align_and_count(sent, rx, ms, mc)


def test_words_with_bit_slip():
    serial = delayed(SENT, 8 * 2 + 3)           # two words late, slipped by 3
    serial += [0] * (-len(serial) % 8)
    q = words(serial, 8)                        # q0 first in time
    assert align_words(SENT, q, 40, 200) == (2, 3, 0, 254)


def test_words_bit_order_reversed_fails():
    serial = delayed(SENT, 3)
    serial += [0] * (-len(serial) % 8)
    q_msb_first = [int("".join(map(str, serial[k:k + 8])), 2) for k in range(0, len(serial), 8)]
    _, _, e, n = align_words(SENT, q_msb_first, 16, 200)
    assert e > 0.2 * n


@pytest.mark.parametrize("q", [[], [256] * 40, [-1] * 40])
def test_words_bad_input_raises(q):
    with pytest.raises(ValueError):
        align_words(SENT, q, 8, 100)
