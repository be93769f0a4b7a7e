"""benches/sim.py: the log lines that fail a run."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sim", ROOT / "benches" / "sim.py")
sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sim)


def test_clean_log_passes():
    log = "slew_rise_vns_s0 = 4.4\nwrite_errors = 0\nNote: True gmin stepping completed\n"
    assert sim.log_failures(log) == []


def test_stopped_transient_fails():
    # A transient that stops short prints no "failed" of its own
    log = ("doAnalyses: TRAN:  Timestep too small; time = 7.33e-09, timestep = 1e-23\n"
           "tran simulation(s) aborted\nslew_rise_vns_s7 = 6.2\n")
    assert len(sim.log_failures(log)) == 2


def test_failed_measure_and_error_fail():
    log = " meas tran cf2 when v(pad)=1.35 fall=2 failed!\nError: no such vector v(x)\n"
    assert len(sim.log_failures(log)) == 2


def test_gmin_warning_fails():
    # A dynamic gmin stepping failure stays a listed failure of the run
    assert sim.log_failures("Warning: Dynamic gmin stepping failed\n")
