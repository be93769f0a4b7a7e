"""The line bench's listing of a block's clock gates."""
import pathlib
import sys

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
