"""The first-edge bench's measures, on a stand-in receiver with set edges."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "dqs_rx_first.sp").read_text()
STANDIN = (ROOT / "tests" / "cases" / "rx_first_standin.sp").read_text()
FIG = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(dut):
    """The bench with its device under test and loads replaced by dut."""
    parts = re.split(r"^(?=\* ---- )", BENCH, flags=re.M)
    keep = [p for p in parts if not p.startswith("* ---- device under test")
            and not p.startswith("* ---- loads")]
    assert len(keep) == len(parts) - 2, "the bench's sections are not where the test expects"
    text = "".join(keep).replace("$ROOT", str(ROOT))
    return text.replace("* ---- measures", ".param vdd=1.8\n" + STANDIN + dut + "\n* ---- measures")


def run(tmp_path, dut):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    (tmp_path / "deck.sp").write_text(deck(dut))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(p.stdout[-1500:])
    return p, dict((k, float(v)) for k, v in FIG.findall(p.stdout))


def test_a_late_first_edge_reads_positive(tmp_path):
    # first edge 300 ps after its crossing, the third 250 ps
    p, f = run(tmp_path, "xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx r1=0.653n r3=3.103n")
    assert p.returncode == 0
    assert f["first_delay_ps"] == pytest.approx(300, abs=0.5)
    assert f["steady_delay_ps"] == pytest.approx(250, abs=0.5)
    assert f["first_edge_ps"] == pytest.approx(50, abs=0.5)
    assert f["cpu_s"] >= 0


def test_an_early_first_edge_reads_negative(tmp_path):
    # first edge 240 ps, the third 260 ps: the order swapped
    p, f = run(tmp_path, "xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx r1=0.593n r3=3.113n")
    assert f["first_edge_ps"] == pytest.approx(-20, abs=0.5)
    assert f["first_delay_ps"] == pytest.approx(240, abs=0.5)


def test_a_missing_third_edge_gives_no_figure(tmp_path):
    # the third rising edge beyond the run's end: the measure fails
    p, f = run(tmp_path, "xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx r1=0.653n r3=9n")
    assert "first_edge_ps" not in f
    assert re.search(r"failed|no such vector|error", p.stdout + p.stderr, re.I)
