"""The link model's unit tests (C++, tests/model/test_model.cpp) and its
command line on a harness stand-in for the logic (tests/cases/ctrl_standin.sv)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDIN = "build/model-standin"


def run(cmd, **kw):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, **kw)


def test_model_unit_tests_pass():
    p = run(["make", "-s", "model-test"], timeout=600)
    print(p.stdout[-3000:])
    last = [l for l in p.stdout.splitlines() if re.fullmatch(r"\d+ passed, \d+ failed", l)]
    assert p.returncode == 0 and last and last[-1].endswith(" 0 failed"), p.stdout[-2000:] + p.stderr[-2000:]


@pytest.fixture(scope="module")
def standin():
    p = run(["make", "-s", "model", f"MODEL_DIR={STANDIN}", "MODEL_RTL=tests/cases/ctrl_standin.sv"], timeout=900)
    assert p.returncode == 0, p.stderr[-2000:]
    return ROOT / STANDIN / "condax_model"


def test_cli_open_zq_on_standin(standin):
    p = run([str(standin), "--tables", "tests/cases/model_tables/tt", "--case", "open_zq"])
    assert p.returncode == 0, p.stderr
    assert "open_zq_timeouts = 1" in p.stdout


@pytest.mark.parametrize("bad", ["tests/cases/model_bad", "tests/cases/no_such_tables"])
def test_cli_fails_on_bad_tables(standin, bad):
    p = run([str(standin), "--tables", bad])
    assert p.returncode != 0
    assert "condax_model:" in p.stderr


def test_cli_fails_on_unknown_case(standin):
    p = run([str(standin), "--tables", "tests/cases/model_tables/tt", "--case", "nocase"])
    assert p.returncode != 0 and "unknown case" in p.stderr
