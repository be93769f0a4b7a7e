"""Slew code check"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import slew_check as sc  # noqa: E402


def lines(rise, fall):
    out = []
    for k in range(sc.CODES):
        out.append(f"slew_rise_vns_s{k} = {rise[k]}")
        out.append(f"slew_fall_vns_s{k} = {fall[k]}")
    return "\n".join(out)


def steady():
    return [2.0 + 0.25 * k for k in range(sc.CODES)], [2.5 + 0.3 * k for k in range(sc.CODES)]


def test_monotonic_codes_pass():
    r, f = steady()
    rise, fall = sc.read_slews("noise line\n" + lines(r, f))
    assert rise[15] == pytest.approx(5.75)
    assert sc.not_faster(rise, fall) == []


def test_dead_weight_8_finger_is_found():
    # Codes 8 to 15 fall back to codes 0 to 7: only the step from 7 to 8 goes down
    r, f = steady()
    r = r[:8] + r[:8]
    f = f[:8] + f[:8]
    assert sc.not_faster(*sc.read_slews(lines(r, f))) == [(8, "rise"), (8, "fall")]


def test_one_edge_only_and_equal_steps():
    r, f = steady()
    f[4] = f[3]
    assert sc.not_faster(*sc.read_slews(lines(r, f))) == [(4, "fall")]
    r, f = steady()
    r[12], r[13] = r[13], r[12]
    assert sc.not_faster(*sc.read_slews(lines(r, f))) == [(13, "rise")]


def test_missing_code_fails():
    r, f = steady()
    text = "\n".join(ln for ln in lines(r, f).splitlines() if not ln.startswith("slew_fall_vns_s9 "))
    with pytest.raises(ValueError, match="fall slew for codes \\[9\\]"):
        sc.read_slews(text)


def test_garbled_or_bad_value_fails():
    r, f = steady()
    with pytest.raises(ValueError):
        sc.read_slews(lines(r, f).replace("slew_rise_vns_s3 = 2.75", "slew_rise_vns_s3 = 2.7.5"))
    with pytest.raises(ValueError):
        sc.read_slews(lines(r, f).replace("slew_rise_vns_s3 = 2.75", "slew_rise_vns_s3 = -2.75"))
    with pytest.raises(ValueError):
        sc.read_slews("")
