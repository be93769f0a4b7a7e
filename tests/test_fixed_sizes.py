"""Fixed-size subcircuit copies: values, sharing, scope, failures, ngspice."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner.fixed import FixError, fix_sizes, value  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "fixed_cells.sp"


def deck(*lines):
    return "\n".join(["* test", f".include {CELLS}", *lines, ".end"])


def subckt(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert m, f"no .subckt {name}"
    return m.group(0)


def test_values_put_in_and_names_kept():
    out = fix_sizes(deck("XA i o vdd 0 fbuf k=2"))
    assert "XA i o vdd 0 fbuf__1" in out
    body = subckt(out, "fbuf__1")
    # k=2: the stages at wn 0.84 and 1.68, the load at the global's expression
    assert "finv__1" in body and "finv__2" in body and "{rload*(2)}" in body
    first = subckt(out, "finv__1")
    assert "w=0.84 " in first and "w=1.68 " in first and "ad=0.4872" in first
    assert "wn=" not in first and "{" not in first


def test_one_copy_for_each_set_of_values():
    out = fix_sizes(deck("XA i o vdd 0 fbuf k=2", "XB i o2 vdd 0 fbuf k=1",
                         "XC i o3 vdd 0 fbuf k={4/2}"))
    assert out.count(".subckt fbuf__") == 2
    assert "XA i o vdd 0 fbuf__1" in out and "XC i o3 vdd 0 fbuf__1" in out
    assert "XB i o2 vdd 0 fbuf__2" in out
    # finv at 0.42, 0.84 and 1.68: 0.84 is shared by both buffers
    assert out.count(".subckt finv__") == 3


def test_default_used_when_not_given():
    out = fix_sizes(deck("XD i o vdd 0 finv"))
    body = subckt(out, "finv__1")
    assert "w=0.42 " in body and "w=0.84 " in body


def test_behavioural_parameter_keeps_the_cell_as_read():
    out = fix_sizes(deck("XT pad 0 fterm ohm={dram_ohm}"))
    assert "XT pad 0 fterm ohm={dram_ohm}" in out
    assert ".subckt fterm pad vss ohm=40" in out and "/ ohm" in out


def test_local_cell_gets_a_name_of_its_own():
    out = fix_sizes(deck("XO a y vdd 0 fouter", "XG a y2 vdd 0 finv"))
    outer = subckt(out, "fouter")
    local = re.search(r"X1 a y vdd vss (\S+)", outer).group(1)
    assert local.startswith("fcore__") and "w=5 " in subckt(out, local)
    assert "w=0.5 " in subckt(out, re.search(r"X2 y z vdd vss (\S+)", outer).group(1))


def test_control_and_top_level_kept():
    out = fix_sizes(deck("Vx x 0 {vdd}", ".control", "x1 = 2", "tran 1p 1n", ".endc"))
    assert "Vx x 0 {vdd}" in out and "x1 = 2" in out and "tran 1p 1n" in out


def test_value_reads_numbers_names_and_globals():
    assert value("10f", {}) == pytest.approx(1e-14)
    assert value("2meg", {}) == pytest.approx(2e6)
    assert value("{2*(w+0.29)}", {"w": 0.42}) == pytest.approx(1.42)
    assert value("{max(0.42,0.06*d)}", {"d": 4.0}) == pytest.approx(0.42)
    assert value("{max(0.42,0.06*d)}", {"d": 10.0}) == pytest.approx(0.6)
    assert value("{vdd/2+k}", {"k": 1.0}) == "vdd/2+(1)"


@pytest.mark.parametrize("lines, match", [
    (["XA i o vdd 0 nocell"], "defined nowhere"),
    (["XA i o vdd 0 fbuf kk=2"], "not one of fbuf.s parameters"),
    ([".include /nonexistent/cells.sp"], "cannot read include"),
])
def test_bad_decks_fail(lines, match):
    with pytest.raises(FixError, match=match):
        fix_sizes(deck(*lines))


@pytest.mark.parametrize("cells, top, match", [
    # a nested cell unlike its namesake: ngspice mixes the pair
    (".subckt inv a y vss\nR1 a y 1k\n.ends inv\n"
     ".subckt outer a y vss\n.subckt inv a y vss\nR1 a y 2k\n.ends inv\n"
     "X1 a y vss inv\n.ends outer\n", "X1 a b 0 outer", "defined twice, differently"),
    # ngspice reads w in ad={0.58*w} as the device's new w here
    (".subckt ld a vdd vss w=0.84\n"
     "XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={0.58*w}\n.ends ld\n",
     "X1 a vdd 0 ld", "rename the parameter"),
    (".subckt ld a vdd vss\nR1 a vss 1k\n", "X1 a vdd 0 ld", "no .ends"),
])
def test_bad_cell_files_fail(tmp_path, cells, top, match):
    path = tmp_path / "c.sp"
    path.write_text(cells)
    with pytest.raises(FixError, match=match):
        fix_sizes(f".include {path}\n{top}\n.end\n")


def ngspice_op(tmp_path, name, text):
    """Node voltages and device sizes of a deck's operating point."""
    path = tmp_path / f"{name}.sp"
    path.write_text(text.replace(".end\n", ".control\nop\nset width=10000\nprint all\n"
                                 "show all : w l ad as pd ps\n.endc\n.end\n"))
    r = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=300)
    assert r.returncode == 0, r.stderr[-2000:]
    lines = [ln for ln in r.stdout.splitlines()
             if re.match(r"\s*\S+\s*=\s*[-+\d.eE]+\s*$", ln) or ln.split()[:1] in
             (["w"], ["l"], ["ad"], ["as"], ["pd"], ["ps"], ["device"])]
    assert len(lines) > 10, r.stdout[-2000:]
    return lines


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is needed: PDK_ROOT unset")
def test_same_circuit_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join([
        "* two buffers and a local cell", f".lib {lib} tt", ".param rload=5k",
        f".include {CELLS}", "Vdd vdd 0 1.8", "Vi i 0 0.7",
        "XA i o1 vdd 0 fbuf k=2", "XB i o2 vdd 0 fbuf k=1", "XO o1 o3 vdd 0 fouter",
        ".end", ""])
    plain = ngspice_op(tmp_path, "plain", text)
    fixed = ngspice_op(tmp_path, "fixed", fix_sizes(text))
    assert plain == fixed
