"""The pin capacitance bench's measurement, on circuits with a known answer.

benches/pin_cap_tb.sp is run as it is, with its pad assembly replaced by
behavioural elements whose capacitance is known: a charge over swing that is
off by a factor of 2, takes the wrong extreme or leaves the read state's
resistive current in must fail here.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pin_cap_tb.sp"
DUT = re.compile(r"^XPAD .* condax_pad$", re.M)
FIG = re.compile(r"^(pin_cap_(?:off|read)_pf) = ([-+0-9.eE]+)$", re.M)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, dut):
    text = DECK.read_text()
    assert DUT.search(text), "the bench's device-under-test line moved"
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("\n")
    (tmp_path / "deck.sp").write_text(DUT.sub(dut, text))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    # as benches/sim.py does: an error or a failed measure fails the run
    bad = re.search(r"\berror\b|failed|no such vector", log, re.I)
    return (p.returncode or (1 if bad else 0)), dict((k, float(v)) for k, v in FIG.findall(p.stdout))


def cap(charge):
    # a charge Q(v) from pad to ground (C = dQ/dv) and, when odt_en is high, 40 ohm to vddq_odt
    return (f"cx pad 0 q='{charge}'\n"
            "bodt pad 0 i = (v(odt_en)/1.8)*(v(pad)-v(vddq_odt))/40")


def test_linear_capacitor(tmp_path):
    rc, fig = run(tmp_path, cap("0.5e-12*v(pad)"))
    assert rc == 0
    assert fig["pin_cap_off_pf"] == pytest.approx(0.5, rel=0.02)
    assert fig["pin_cap_read_pf"] == pytest.approx(0.5, rel=0.02)     # the 40 ohm is taken out


@pytest.mark.parametrize("expr, want", [("0.4e-12*v(pad)+0.1e-12*v(pad)*v(pad)", 0.4 + 0.2 * 1.8),   # C = 0.4 + 0.2 v pF: largest at the top
                                        ("0.8e-12*v(pad)-0.1e-12*v(pad)*v(pad)", 0.8 - 0.2 * 0.9)])  # C = 0.8 - 0.2 v pF: at the bottom
def test_largest_over_levels(tmp_path, expr, want):
    rc, fig = run(tmp_path, cap(expr))
    assert rc == 0
    assert fig["pin_cap_off_pf"] == pytest.approx(want, rel=0.02)


def test_missing_pad_fails(tmp_path):
    # no element on the pad at all: the charge is only the source's, a swing
    # with nothing to charge; ngspice still runs, so the figure must say so
    rc, fig = run(tmp_path, "rnone none 0 1k")
    assert rc != 0 or abs(fig.get("pin_cap_off_pf", 0.0)) < 0.01


def test_garbled_dut_fails(tmp_path):
    rc, fig = run(tmp_path, "XPAD pad nosuchcell")
    assert rc != 0 or not fig
