"""The line bench's listing of a block's clock gates."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import line_sweep as ls  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "line_gates.sp").read_text()


def test_lists_the_gates_on_each_clock_with_their_sizes():
    g = ls.clock_gates(CASE, "top", ["clk", "clkb", "din", "qo", "vdd", "vss"], ("clk", "clkb"))
    print("\n".join(g))
    assert len(g) == 3
    # X1's pair on clk at wn=1 (p twice n), tied to its rails
    assert any(l.split()[1:5] == ["vdd", "clk", "vdd", "vdd"] and "w=2 " in l for l in g)
    assert any(l.split()[1:5] == ["vss", "clk", "vss", "vss"] and "w=1 " in l and "ad=0.29" in l for l in g)
    # XT's gate on clkb; X2 (input on an inner net) is not a clock gate
    assert any(l.split()[2] == "clkb" and "w=0.5" in l for l in g)


def test_the_deserialiser_has_clock_gates():
    text = (ROOT / "blocks" / "rx_deser.sp").read_text()
    ports = ls._subckts(text)["rx_deser"][0]
    conn = [{"dqs_d": "a", "dqs_db": "b"}.get(p, p) for p in ports]
    g = ls.clock_gates(text, "rx_deser", conn, ("a", "b"))
    assert len(g) > 20
    assert {l.split()[2] for l in g} == {"a", "b"}


def test_a_clock_on_a_drain_fails():
    with pytest.raises(ls.BenchError):
        ls.clock_gates(CASE, "top", ["clk", "clkb", "din", "qo", "vdd", "vss"], ("din",))


def test_garbled_block_fails():
    with pytest.raises(ls.BenchError):
        ls.clock_gates(CASE.replace(".ends top\n", ""), "top", ["a"] * 6, ("a",))
    with pytest.raises(ls.BenchError):
        ls.clock_gates(CASE.replace("{2*wn}", "{2*wx}"), "top", ["clk", "clkb", "din", "qo", "vdd", "vss"],
                       ("clk",))
    with pytest.raises(ls.BenchError):
        ls.clock_gates(CASE, "nosuch", ["a"], ("a",))


def test_sweep_plan_holds_a_tap_change_two_cycles():
    launch, expect, sets = ls.sweep_plan([6, 7, 8, 9], 1.0e-9, 2.27e-9)
    # codes 6 and 7 one cycle each, code 8 (a new tap) two, code 9 one
    cycles = np.round((launch - ls.TSTART) / ls.TPER).astype(int)
    assert cycles.tolist() == [ls.SETTLE + k for k in (0, 1, 3, 4)]
    assert expect - launch == pytest.approx(1.0e-9 + 1e-11 * np.array([6, 7, 8, 9]))
    assert sets[0] == 0.0 and sets[2] == pytest.approx(expect[1] + ls.AFTER)
    with pytest.raises(ls.BenchError):
        ls.sweep_plan([8, 7], 1.0e-9, 2.27e-9)


def test_sweep_plan_settle_and_coarse_bit():
    launch, _, _ = ls.sweep_plan([6, 7, 8, 16, 17], 1.0e-9, 2.27e-9, settle=5, coarse_bit=4)
    cycles = np.round((launch - ls.TSTART) / ls.TPER).astype(int)
    # code 8 changes code3 alone (one cycle), code 16 changes code4 (two)
    assert cycles.tolist() == [5, 6, 7, 9, 10]
    launch, _, _ = ls.sweep_plan([6, 7, 8, 16, 17], 1.0e-9, 2.27e-9, settle=1)
    assert np.round((launch - ls.TSTART) / ls.TPER).astype(int).tolist() == [1, 2, 4, 6, 7]


def test_schedule_deck_sets_each_code_bit():
    text = "* d\n" + "".join(f"Vk{k} code{k} 0 DC 0\n" for k in range(7)) + ".end\n"
    out = ls.schedule_deck(text, [0, 1, 2, 3, 5], [0.0, 1e-9, 2e-9, 3e-9, 4e-9], 1.8)
    src = {int(b.split(" ", 1)[0]): b.split(" ", 1)[1] for b in out.split("\nVk")[1:]}

    def points(k):
        return [float(x) for x in src[k].split("PWL(")[1].replace("\n+", " ").replace(")", " ").split()]

    # bit 1 rises as code 2 is set and falls as code 5 is set
    assert points(1) == pytest.approx([0, 0, 2e-9, 0, 2.02e-9, 1.8, 4e-9, 1.8, 4.02e-9, 0])
    assert points(2) == pytest.approx([0, 0, 4e-9, 0, 4.02e-9, 1.8])
    assert "DC 0.0000" in src[6]
    with pytest.raises(ls.BenchError):
        ls.schedule_deck(text.replace("Vk3", "Vx3"), [0, 1], [0.0, 1e-9], 1.8)


def test_options_go_on_the_decks_options_line():
    text = ls.deck("h.spice", "n.spice", 1.8, ls.strobe(1.8, 0), ["bypass=1", "reltol=1e-4"])
    opts = [l for l in text.splitlines() if l.startswith(".options")]
    assert len(opts) == 1 and opts[0].split()[1:] == ["klu=1", "noopiter", "bypass=1", "reltol=1e-4"]
    # Keep them in the sweep's deck, which is read anew
    sweep = ls.schedule_deck(text, [0, 1], [0.0, 1e-9], 1.8)
    assert "bypass=1 reltol=1e-4" in sweep
    plain = ls.deck("h.spice", "n.spice", 1.8, ls.strobe(1.8, 0))
    assert [l for l in plain.splitlines() if l.startswith(".options")][0].split()[1:] == ["klu=1", "noopiter"]


def test_sweep_options_go_on_the_sweeps_deck_alone():
    text = ls.deck("h.spice", "n.spice", 1.8, ls.strobe(1.8, 0))
    sweep = ls.schedule_deck(text, [0, 1], [0.0, 1e-9], 1.8, "bypass=1")
    opts = [l for l in sweep.splitlines() if l.startswith(".options")]
    assert len(opts) == 1 and opts[0].split()[1:] == ["klu=1", "noopiter", "bypass=1"]
    assert "bypass" not in text
    # the default sweep takes bypass, none given takes nothing
    assert ls.SWEEP_OPTIONS == "bypass=1"
    assert ls.schedule_deck(text, [0, 1], [0.0, 1e-9], 1.8, "") == ls.schedule_deck(text, [0, 1], [0.0, 1e-9], 1.8)
    # a deck without one .options line fails
    with pytest.raises(ls.BenchError):
        ls.schedule_deck(text.replace(".options", "* options"), [0, 1], [0.0, 1e-9], 1.8, "bypass=1")
    with pytest.raises(ls.BenchError):
        ls.schedule_deck(text + ".options gmin=1e-12\n", [0, 1], [0.0, 1e-9], 1.8, "bypass=1")
