"""Bit alignment and error count between sent and received PRBS bits."""
from .prbs import _check_bits, _is_int, unwords


def align_and_count(sent, received, max_shift, min_compared):
    """Find the latency of `received` against `sent` and count bit errors.

    Convention: shift s >= 0 means received[k + s] is sent[k] (the receiver
    lags by s bits). For each s in 0..max_shift the overlap is
    n = min(len(sent), len(received) - s) bits; shifts with n < min_compared
    are skipped. The shift with the lowest error rate errors/n wins.
    Returns (shift, errors, compared).
    Raises ValueError when: an input is empty or holds a non-0/1 value; no
    shift compares min_compared bits; the sent bits over the winning overlap
    are constant (a constant pattern matches at any shift); or another shift
    ties the best rate (the latency is ambiguous, e.g. a stuck receiver
    against a pattern whose ones and zeros balance at several shifts, or a
    record longer than the pattern's period with max_shift >= the period:
    keep max_shift < 127 for PRBS7).
    """
    sent = _check_bits(sent, "sent")
    received = _check_bits(received, "received")
    if not _is_int(max_shift) or max_shift < 0:
        raise ValueError(f"max_shift must be an int >= 0, got {max_shift!r}")
    if not _is_int(min_compared) or min_compared < 1:
        raise ValueError(f"min_compared must be an int >= 1, got {min_compared!r}")
    results = []                                   # (errors, n, shift)
    for s in range(max_shift + 1):
        n = min(len(sent), len(received) - s)
        if n < min_compared:
            continue
        errors = sum(a != b for a, b in zip(sent[:n], received[s:s + n]))
        results.append((errors, n, s))
    if not results:
        raise ValueError(f"no shift in 0..{max_shift} compares {min_compared} bits "
                         f"(sent {len(sent)}, received {len(received)})")
    e, n, s = min(results, key=lambda r: (r[0] / r[1], r[2]))
    if len(set(sent[:n])) < 2:
        raise ValueError(f"sent bits are constant over the {n} compared bits")
    ties = [r[2] for r in results if r[0] * n == e * r[1] and r[2] != s]
    if ties:
        raise ValueError(f"ambiguous alignment: shifts {[s] + ties} all give "
                         f"error rate {e}/{n}")
    return s, e, n


def align_words(sent, qwords, max_shift, min_compared):
    """Align 8-bit read words against sent bits, with a bit-slip search.

    qwords: ints 0..255 from the deserialiser, word bit i = q_i, q0 first in
    time. The words are unrolled into a serial stream and aligned by
    align_and_count, so any bit slip inside a word is found.
    Returns (word_latency, slip, errors, compared) with the bit shift
    = 8 * word_latency + slip, 0 <= slip < 8.
    Raises as align_and_count, and ValueError for a word outside 0..255.
    """
    s, e, n = align_and_count(sent, unwords(qwords, 8), max_shift, min_compared)
    return s // 8, s % 8, e, n
