"""meas/ngspice_cpu.py: the calling ngspice's CPU seconds from /proc stat lines."""
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.ngspice_cpu import ngspice_cpu, parse_stat  # noqa: E402

HZ = os.sysconf("SC_CLK_TCK")


def stat(pid, name, ppid, utime, stime):
    # pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime ...
    return f"{pid} ({name}) S {ppid} 1 1 0 -1 0 0 0 0 0 {utime} {stime} 0 0 20 0 1 0"


def test_parse_known_line():
    name, ppid, cpu = parse_stat(stat(42, "ngspice", 7, 3 * HZ, HZ))
    assert (name, ppid) == ("ngspice", 7)
    assert cpu == pytest.approx(4.0)


def test_name_with_spaces_and_parens():
    name, ppid, cpu = parse_stat(stat(5, "a (b) c", 3, HZ, 0))
    assert name == "a (b) c" and ppid == 3 and cpu == pytest.approx(1.0)


def test_walks_up_to_ngspice_not_the_shell():
    procs = {10: stat(10, "python3", 9, 1, 1), 9: stat(9, "sh", 8, 5, 5),
             8: stat(8, "ngspice", 2, 2 * HZ, 3 * HZ)}
    assert ngspice_cpu(10, procs.__getitem__) == pytest.approx(5.0)


def test_user_and_system_both_counted_in_either_order():
    a = {1: stat(1, "ngspice", 0, 3 * HZ, 1 * HZ)}
    b = {1: stat(1, "ngspice", 0, 1 * HZ, 3 * HZ)}
    assert ngspice_cpu(1, a.__getitem__) == ngspice_cpu(1, b.__getitem__) == pytest.approx(4.0)


def test_no_ngspice_ancestor_fails():
    procs = {10: stat(10, "python3", 9, 1, 1), 9: stat(9, "bash", 1, 1, 1)}
    with pytest.raises(ValueError):
        ngspice_cpu(10, procs.__getitem__)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        parse_stat("garbage without the name field")
    with pytest.raises(ValueError):
        parse_stat("12 (ngspice) S 1 2")
