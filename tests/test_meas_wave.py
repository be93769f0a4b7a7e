import pathlib

import numpy as np
import pytest

from meas.wave import band_edges, crossings, read_wrdata, sample

CASES = pathlib.Path(__file__).parent / "cases"
RC = CASES / "meas_wrdata_rc.txt"       # from meas_wrdata_rc.sp (ngspice)


def test_reads_ngspice_file():
    w = read_wrdata(RC, vectors=["v(a)", "V(B)", "i(vs)"])
    assert list(w) == ["time", "v(a)", "v(b)", "i(vs)"]
    assert len(w["time"]) == 117 and w["time"][0] == 0.0
    assert w["time"][1] == pytest.approx(2e-13, rel=1e-9)
    assert w["v(a)"][1] == pytest.approx(3.6e-3, rel=1e-9)
    assert np.all(w["i(vs)"] == -1e-3)


def test_crossings_of_ngspice_pulse():
    w = read_wrdata(RC)
    t, v = w["time"], w["v(a)"]
    assert crossings(t, v, 0.9, "rise") == pytest.approx([50e-12], abs=1e-16)
    assert crossings(t, v, 0.9, "fall") == pytest.approx([1.15e-9], abs=1e-16)
    assert crossings(t, v, 0.9, "both") == pytest.approx([50e-12, 1.15e-9], abs=1e-16)


def _write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


GOOD = " time v(a)\n 0 0\n 1e-9 1.8\n 2e-9 0.9\n"


@pytest.mark.parametrize("text", [
    "",                                            # empty file
    " time v(a)\n",                                # header only
    " 0 0\n 1e-9 1.8\n",                           # no wr_vecnames
    " time v(a)\n 0 0\n 1e-9 1.8 5\n",             # extra field
    " time v(a)\n 0 0\n 1e-9\n",                   # missing field
    " time v(a)\n 0 0\n 1e-9 1.8x\n",              # unparsable number
    " time v(a)\n 0 0\n 1e-9 nan\n",               # non-finite
    " time v(a)\n 0 0\n 1e-9 1\n 0.5e-9 1\n",      # time goes back: two runs
    " v(a) time\n 0 0\n 1 1\n",                    # scale not first
])
def test_garbled_files_raise(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(_write(tmp_path, text))


def test_missing_vector_raises(tmp_path):
    assert read_wrdata(_write(tmp_path, GOOD))["v(a)"][1] == 1.8
    with pytest.raises(ValueError, match="v\\(b\\)"):
        read_wrdata(_write(tmp_path, GOOD), vectors=["v(a)", "v(b)"])


def test_file_without_singlescale_raises():
    with pytest.raises(ValueError, match="singlescale"):
        read_wrdata(CASES / "meas_wrdata_noscale.txt")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "meas_no_such_file.txt")


TRI_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRI_V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_crossings_known_triangle():
    assert crossings(TRI_T, TRI_V, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(TRI_T, TRI_V, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(TRI_T, TRI_V, 1.5, "both") == pytest.approx([0.75, 1.25, 2.75, 3.25])
    assert crossings(TRI_T, TRI_V, 3.0).size == 0


def test_crossing_through_a_point_on_the_level_counts_once():
    assert crossings([0, 1, 2], [0, 1, 2], 1.0, "both") == pytest.approx([1.0])
    assert crossings([0, 1, 2], [2, 1, 0], 1.0, "fall") == pytest.approx([1.0])
    assert crossings([0, 1, 2], [0, 1, 0], 1.0, "both").size == 0    # touch, no crossing


@pytest.mark.parametrize("t, v, level, edge", [
    ([], [], 0.5, "both"),
    ([0, 1], [0], 0.5, "both"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "both"),
    ([0, 2, 1], [0, 1, 2], 0.5, "both"),
    (TRI_T, TRI_V, 0.5, "up"),
    (TRI_T, TRI_V, np.nan, "rise"),
])
def test_crossings_bad_input_raises(t, v, level, edge):
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)


def test_sample_interpolates():
    assert sample(TRI_T, TRI_V, [0.25, 1.5, 4.0]) == pytest.approx([0.5, 1.0, 0.0])


@pytest.mark.parametrize("times", [[], [-0.1], [4.5], [np.nan]])
def test_sample_bad_times_raise(times):
    with pytest.raises(ValueError):
        sample(TRI_T, TRI_V, times)


def test_band_edges_ringing_counts_once_at_its_mean():
    t = np.linspace(0.0, 10.0, 10001)
    v = np.where((t > 2.0) & (t < 6.0), 1.0, 0.0)
    # ring about the middle for a while on the rise
    ring = (t > 2.0) & (t < 2.4)
    v = np.where(ring, 0.5 + 0.1 * np.sin((t - 2.0) * 60.0), v)
    times, rising = band_edges(t, v, 0.25, 0.75)
    assert list(rising) == [True, False]
    assert 2.0 < times[0] < 2.4 and times[1] == pytest.approx(6.0, abs=2e-3)


def test_band_edges_excursion_into_the_middle_is_no_edge():
    t = np.linspace(0.0, 10.0, 10001)
    v = np.where((t > 2.0) & (t < 3.0), 0.6, 0.0)     # rises past the middle, falls back
    v = np.where(t > 6.0, 1.0, v)
    times, rising = band_edges(t, v, 0.25, 0.75)
    assert list(rising) == [True] and times[0] == pytest.approx(6.0, abs=2e-3)


@pytest.mark.parametrize("lo, hi", [(0.75, 0.25), (0.5, 0.5), (np.nan, 0.75)])
def test_band_edges_bad_bands_raise(lo, hi):
    with pytest.raises(ValueError):
        band_edges(TRI_T, TRI_V, lo, hi)
