"""The delay table's duty figure: known edges, both orders, a missing edge."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner.characterise import duty_of  # noqa: E402
from corner.runner import SimError  # noqa: E402


class C:
    vdd = 1.8


def ramp(t, t0, tr, lo, hi):
    """A level stepping from lo to hi with a linear edge starting at t0."""
    return lo + (hi - lo) * np.clip((t - t0) / tr, 0.0, 1.0)


def pulse(t, t_up, t_down, tr):
    """0 to 1 and back, edges of tr centred on t_up and t_down."""
    return ramp(t, t_up - tr / 2, tr, 0.0, 1.0) - ramp(t, t_down - tr / 2, tr, 0.0, 1.0)


def write(path, even_ps, odd_ps, odd_edge=True, first_late_ps=20.0):
    """Pad strobe crossings rising at 300 and 1550 ps, falling at 925 and
    2175 ps; the even clock rises even_ps after each rise (the first one
    first_late_ps later still), the odd clock odd_ps after each fall."""
    t = np.arange(0, 4000e-12, 1e-12)
    up = pulse(t, 300e-12, 925e-12, 80e-12) + pulse(t, 1550e-12, 2175e-12, 80e-12)
    dqs_t = 0.9 + 0.9 * up
    dqs_c = 1.8 - 0.9 * up
    e = even_ps * 1e-12
    ev = (pulse(t, 300e-12 + e + first_late_ps * 1e-12, 900e-12 + e, 40e-12)
          + pulse(t, 1550e-12 + e, 2150e-12 + e, 40e-12)) * 1.8
    o = odd_ps * 1e-12
    od = (pulse(t, 925e-12 + o, 1500e-12 + o, 40e-12)
          + pulse(t, 2175e-12 + o, 2750e-12 + o, 40e-12)) * 1.8 if odd_edge else 0 * t
    with open(path, "w") as f:
        f.write("time v(dqs_t) v(dqs_c) v(dqs_d_e) v(dqs_db_o)\n")
        for row in zip(t, dqs_t, dqs_c, ev, od):
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    return path


def test_known_duty(tmp_path):
    p = write(tmp_path / "w.txt", 1000.0, 1012.0)
    assert duty_of(C, p) == pytest.approx(12e-12, abs=0.5e-12)


def test_odd_early_is_negative(tmp_path):
    p = write(tmp_path / "w.txt", 1012.0, 1000.0)
    assert duty_of(C, p) == pytest.approx(-12e-12, abs=0.5e-12)


def test_insertion_past_a_period(tmp_path):
    p = write(tmp_path / "w.txt", 1400.0, 1391.0)
    assert duty_of(C, p) == pytest.approx(-9e-12, abs=0.5e-12)


def test_missing_odd_edge_fails(tmp_path):
    p = write(tmp_path / "w.txt", 1000.0, 1000.0, odd_edge=False)
    with pytest.raises(SimError):
        duty_of(C, p)


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(dqs_t)\n0 x\n")
    with pytest.raises(ValueError):
        duty_of(C, p)
