"""PRBS7, polynomial x^7 + x^6 + 1, and packing bits into words."""
from numbers import Integral


def _is_int(x):
    return isinstance(x, Integral) and not isinstance(x, bool)


def prbs7(n, seed=0x7F):
    """First n bits of PRBS7 as a list of 0/1 ints, period 127.

    Convention: b[k] = b[k-6] xor b[k-7]. The seed holds the 7 bits before
    the sequence, oldest in bit 6: seed bit 6 = b[-7], bit 0 = b[-1]. So
    seed 0x7F gives 0, 0, 0, 0, 0, 0, 1, ...
    Raises ValueError for n < 1 or a seed outside 1..0x7F (0 locks up).
    """
    if not _is_int(n) or n < 1:
        raise ValueError(f"prbs7: n must be a positive int, got {n!r}")
    if not _is_int(seed) or not 0 < seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be 1..0x7F, got {seed!r}")
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1      # b[k-7] xor b[k-6]
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def _check_bits(bits, name="bits"):
    bits = list(bits)
    if not bits:
        raise ValueError(f"{name}: empty")
    for b in bits:
        if isinstance(b, bool) or b not in (0, 1):
            raise ValueError(f"{name}: not a 0/1 bit: {b!r}")
    return [int(b) for b in bits]


def words(bits, width=16):
    """Pack bits into ints of `width` bits; bit 0 (first in time) = word bit 0.

    words([1, 0, ..., 0]) == [1]. len(bits) must be a multiple of width.
    Raises ValueError on empty input, a non-0/1 bit or a ragged length.
    """
    bits = _check_bits(bits)
    if not _is_int(width) or width < 1:
        raise ValueError(f"words: bad width {width!r}")
    if len(bits) % width:
        raise ValueError(f"words: {len(bits)} bits is not a multiple of {width}")
    return [sum(b << i for i, b in enumerate(bits[k:k + width]))
            for k in range(0, len(bits), width)]


def unwords(ws, width=8):
    """Inverse of words(): word bit 0 comes first in time.

    Raises ValueError on an empty list or a word outside 0 .. 2**width - 1.
    """
    ws = list(ws)
    if not ws:
        raise ValueError("unwords: empty")
    if not _is_int(width) or width < 1:
        raise ValueError(f"unwords: bad width {width!r}")
    out = []
    for w in ws:
        if not _is_int(w) or not 0 <= w < (1 << width):
            raise ValueError(f"unwords: not a {width}-bit word: {w!r}")
        out.extend((int(w) >> i) & 1 for i in range(width))
    return out
