"""Levels table of the logic (rtl/gen_levels.py)."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_levels", ROOT / "rtl" / "gen_levels.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def k2_of(rpd, rtt):
    """VOL2 code (fractional, less the half step the table adds) for a pull-down and a DRAM."""
    r2 = rpd / (rpd + 1.0 / (1.0 / rtt + 1.0 / (3.0 * rpd)))
    return (r2 - gen.DAC0) / gen.DAC1 - 0.5


@pytest.mark.parametrize("rtt, vol", [(40.0, 0.5), (36.0, 40.0 / 76.0), (44.0, 40.0 / 84.0)])
def test_vol_back_computed(rtt, vol):
    # Known answer: VOL = Rpd / (Rpd + Rtt) from the level with two legs on
    assert gen.vol_ratio(k2_of(40.0, rtt)) == pytest.approx(vol, abs=1e-9)


def test_codes_at_half_vddq_low():
    # VOL 0.5: 20% at 0.6, 50% at 0.75, 80% at 0.9 of VDDQ
    k20, mid2, k80 = gen.row(k2_of(40.0, 40.0))
    assert (k20, mid2, k80) == (18, 79, 61)


def test_codes_rise_with_vol():
    # A higher VOL2 code moves every level up, never down
    rows = [gen.row(k) for k in range(64)]
    for a, b in zip(rows, rows[1:]):
        assert all(y >= x for x, y in zip(a, b))
    assert rows[63][0] > rows[0][0]


def test_committed_table_is_current(capsys):
    gen.main()
    assert capsys.readouterr().out == (ROOT / "rtl" / "condax_levels.svh").read_text()


def test_garbled_code_fails():
    with pytest.raises(TypeError):
        gen.row("13")


def test_slew_aim_at_half_vddq_low():
    # VOL 0.5 at 1.8 V: 0.54 V over 20 to 80% at 4.387 V/ns is 123.1 ps, twice 246
    assert gen.target2(k2_of(40.0, 40.0)) == 246
    assert gen.SLEW_AIM == pytest.approx(4.387, abs=1e-3)


def test_slew_aim_falls_as_vol_rises():
    # A smaller swing takes less time at the same slew
    aims = [gen.target2(k) for k in range(64)]
    assert all(b <= a for a, b in zip(aims, aims[1:]))
    assert aims[0] > 300 > 50 > aims[63]
