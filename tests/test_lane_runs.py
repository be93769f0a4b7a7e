"""Lane run circuits by direction, MOS count, run statistics, calibration figures."""
import pathlib
import shutil
import sys
from types import SimpleNamespace

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner import lane  # noqa: E402
from corner.cal import impedances  # noqa: E402
from corner.runner import SimError, mos_count, run_stats  # noqa: E402

CASES = ROOT / "tests" / "cases"


def elements(text):
    return {ln.split()[0] for ln in text.splitlines()
            if ln and not ln.startswith(("*", ".", "+"))}


def test_write_run_holds_write_path_and_pads():
    names = elements(lane.run_circuit("write", 39).split(".subckt condax_write")[1])
    for need in ("XSER", "XPAD_DQ", "XPAD_T", "XPAD_C", "XSLE", "XSLO", "XDRX"):
        assert need in names
    for left_out in ("XDAC", "XDLY", "XDES", "XZQ"):
        assert left_out not in names


def test_read_run_holds_read_path_and_pads():
    names = elements(lane.run_circuit("read", 39).split(".subckt condax_read")[1])
    for need in ("XPAD_DQ", "XPAD_T", "XPAD_C", "XDAC", "XSLE", "XSLO", "XDRX", "XDLY", "XDES"):
        assert need in names
    for left_out in ("XSER", "XZQ"):
        assert left_out not in names


def test_run_ports_drop_only_left_out_blocks():
    w, r = lane.run_ports("write"), lane.run_ports("read")
    assert "ck0" in w and "ck0" not in r
    assert "rclk" in r and "rclk" not in w
    for p in ("dq", "dqs_t", "dqs_c", "vdd", "vddq", "vddq_odt", "vss", "oe", "odt_en"):
        assert p in w and p in r


def test_write_vref_divider_follows_the_code():
    # Tap k = 0.472 + 0.007063 k of 160 um: code 39 -> 119.59 um below, 40.41 above.
    text = lane.run_circuit("write", 39)
    assert "l=40.41" in text and "l=119.59" in text
    text = lane.run_circuit("write", 4)
    assert "l=79.96" in text and "l=80.04" in text     # 0.5003: near the middle


def test_unknown_slice_element_fails():
    text = lane.SLICE.read_text().replace(".ends condax_slice",
                                          "Cx_new dq vss 1f\n.ends condax_slice")
    with pytest.raises(ValueError, match="Cx_new"):
        lane.run_circuit("read", 39, text)


def test_missing_slice_element_fails():
    text = "\n".join(ln for ln in lane.SLICE.read_text().splitlines()
                     if not ln.startswith("XDES"))
    with pytest.raises(ValueError, match="XDES"):
        lane.run_circuit("read", 39, text)


def test_garbled_slice_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        lane.slice_parts("* nothing here\nR1 a b 1\n")


def count_deck(body, include=CASES / "lane_count_cells.sp"):
    return f"* deck\n.include {include}\n.include /nokit/models.spice\n{body}\n.end\n"


def test_mos_count_known_answer():
    # buf: two invs of two MOS (m=4 on the call is ignored, as ngspice does)
    assert mos_count(count_deck("X1 a y vdd 0 buf"), skip=["/nokit/models.spice"]) == 4
    assert mos_count(count_deck("X1 a y vdd 0 buf\nX2 y z vdd 0 inv\n"
                                "M3 z a 0 0 nmodel w=1 l=1"),
                     skip=["/nokit/models.spice"]) == 7
    # A continuation line and a params-only call name read as the subcircuit.
    assert mos_count(count_deck("X1 a y\n+ vdd 0 buf"), skip=["/nokit/models.spice"]) == 4


def test_mos_count_missing_parts_fail(tmp_path):
    with pytest.raises(SimError, match="defined nowhere"):
        mos_count(count_deck("X1 a y vdd 0 nobuf"), skip=["/nokit/models.spice"])
    with pytest.raises(SimError, match="cannot read include"):
        mos_count(count_deck("X1 a y vdd 0 buf"))                # the models not skipped
    with pytest.raises(SimError, match="no MOS"):
        mos_count(count_deck("R1 a 0 1k"), skip=["/nokit/models.spice"])
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt open a b\nR1 a b 1\n")
    with pytest.raises(SimError, match="no .ends"):
        mos_count(count_deck("X1 a b open", include=bad), skip=["/nokit/models.spice"])


def test_run_stats_known_answer(tmp_path):
    shutil.copy(CASES / "lane_rusage.log", tmp_path / "run.log")
    st = run_stats(tmp_path)
    assert st["points"] == 8000 and st["rejected"] == 400
    assert st["tran_s"] == pytest.approx(880.25)
    assert st["op_s"] == pytest.approx(20.25)          # analysis less transient
    assert st["expand_s"] == pytest.approx(60.25) and st["parse_s"] == pytest.approx(4.75)


def test_run_stats_garbled_or_missing_fails(tmp_path):
    shutil.copy(CASES / "lane_rusage_garbled.log", tmp_path / "run.log")
    with pytest.raises(SimError, match="unreadable"):
        run_stats(tmp_path)
    (tmp_path / "run.log").write_text("Transient timepoints = 10\n")
    with pytest.raises(SimError, match="no rusage"):
        run_stats(tmp_path)


C = SimpleNamespace(vdd=1.8, rzq=240.0)


def test_impedances_known_answer():
    # ZQ pad at 0.9 V: leg = rzq = 240, ODT = 40; pull-down pad at 0.6 V
    # against 40 ohm: 40 x 0.6 / 1.2 = 20 ohm.
    log = [("zq", 32, 0.9, False), ("pd", 31, 0.6, False)]
    r_odt, r_pd = impedances(C, log, 32, 31)
    assert r_odt == pytest.approx(40.0)
    assert r_pd == pytest.approx(20.0)


def test_impedances_take_the_found_codes_trials():
    # Unequal levels at two codes, in both orders: each code gives its own.
    log = [("zq", 32, 0.9, True), ("zq", 16, 1.2, False), ("pd", 31, 0.9, False),
           ("pd", 16, 0.6, False)]
    assert impedances(C, log, 32, 31)[0] == pytest.approx(40.0)
    assert impedances(C, log, 16, 31)[0] == pytest.approx(240 * 0.6 / 1.2 / 6)
    assert impedances(C, list(reversed(log)), 32, 16)[1] == pytest.approx(20.0)


def test_impedances_missing_trial_fails():
    with pytest.raises(SimError, match="no trial"):
        impedances(C, [("zq", 32, 0.9, False)], 32, 31)
    with pytest.raises(ValueError):
        impedances(C, [("zq", 32, 1.8, False), ("pd", 31, 0.6, False)], 32, 31)


def _fake_train(monkeypatch, codes):
    """Stand-ins for the characterisation (no tables) and the training."""
    import corner
    import types
    ch = types.ModuleType("corner.characterise")
    ch.characterise = lambda c, out: ({"dc": 1.0}, None)
    tr = types.ModuleType("corner.train")
    tr.trained_codes = lambda c, tables: dict(codes)
    for name, mod in (("characterise", ch), ("train", tr)):
        monkeypatch.setitem(sys.modules, f"corner.{name}", mod)
        monkeypatch.setattr(corner, name, mod, raising=False)


TRAINED = dict(odt_code=33, pd_code=30, slew=5, duty=7, vref_e=40, vref_o=38, dqs_code=70,
               model_eye_ui=0.5)


def test_trained_codes_taken_whole(monkeypatch):
    import lane as lane_script
    _fake_train(monkeypatch, TRAINED)
    got = lane_script.find_codes(SimpleNamespace(dir=pathlib.Path("/nonexistent"), name="tt"), {})
    assert got == TRAINED                      # every code from training, none from the table


def test_trained_codes_missing_key_fails(monkeypatch):
    import lane as lane_script
    _fake_train(monkeypatch, {k: v for k, v in TRAINED.items() if k != "vref_o"})
    with pytest.raises(SimError, match="vref_o"):
        lane_script.find_codes(SimpleNamespace(dir=pathlib.Path("/nonexistent"), name="tt"), {})


def test_idle_pad_keeps_the_output_stages_and_drops_the_request_path():
    text = lane.idle_pad()
    drv = text.split(".subckt tx_drv_idle")[1].split(".ends tx_drv_idle")[0]
    top, depth = set(), 0
    for ln in drv.splitlines()[1:]:
        if ln.startswith(".subckt"):
            depth += 1
        elif ln.startswith(".ends"):
            depth -= 1
        elif ln.startswith("X") and depth == 0:
            top.add(ln.split()[0])
    for need in ("XMB1", "XMB3", "XB5", "XG2", "XD25", "XK5", "XU4", "XU2", "XIDQ1", "XHM2",
                 "XHEM"):
        assert need in top
    for gone in ("XPB", "XPA", "XEM", "XEI", "XR", "XDA", "XPO", "XT2T", "XQB2"):
        assert gone not in top
    pad = text.split(".subckt condax_pad_idle")[1]
    assert " tx_drv_idle" in pad and " tx_drv\n" not in pad


def test_idle_pad_fails_on_a_missing_output_stage():
    text = "\n".join(ln for ln in lane.DRV.read_text().splitlines() if not ln.startswith("XMB2 "))
    with pytest.raises(ValueError, match="XMB2"):
        lane.idle_pad(drv_text=text)


def test_read_run_idles_its_three_drivers_and_write_keeps_them():
    read = lane.run_circuit("read", 39).split(".subckt condax_read")[1]
    write = lane.run_circuit("write", 39).split(".subckt condax_write")[1]
    assert sum(ln.endswith(" condax_pad_idle") for ln in read.splitlines()) == 3
    assert sum(ln.endswith(" condax_pad") for ln in write.splitlines()) == 3
    assert "condax_pad_idle" not in lane.run_circuit("write", 39)


def test_breakpoint_free_source_holds_the_same_points():
    from corner.runner import source
    spec = "PWL(0.000000e+00 0.0000 1.000000e-09 0.0000 1.050000e-09 1.8000)"
    assert source("x", "a", "0", spec) == f"Vx a 0 {spec}"
    b = source("x", "a", "0", spec, breakpoints=False)
    assert b == ("Bx a 0 V = pwl(time, 0.000000e+00, 0.0000, 1.000000e-09, 0.0000, "
                 "1.050000e-09, 1.8000, 1, 1.8000)")
    assert source("x", "a", "0", "DC 1.8", breakpoints=False) == "Vx a 0 DC 1.8"
    with pytest.raises(SimError, match="unreadable"):
        source("x", "a", "0", "PWL(0 0 1e-9)", breakpoints=False)


def test_breakpoint_free_clocks_keep_the_pulse_edges():
    from corner.runner import TCK, EDGE, Bench
    c = SimpleNamespace(vdd=1.8)
    b = Bench(c, breakpoints=False, tstop=5e-9)
    b.clocks()
    lines = {ln.split()[0]: ln for ln in b.lines}
    nums = [float(x) for x in lines["Bck90_s"].split("pwl(time, ")[1].rstrip(")").split(", ")]
    t, v = nums[0::2], nums[1::2]
    # ck90: low until TCK/4, up in EDGE, down at TCK/4 + TCK/2, period TCK
    assert t[:6] == pytest.approx([0.0, TCK / 4, TCK / 4 + EDGE, 3 * TCK / 4, 3 * TCK / 4 + EDGE,
                                   5 * TCK / 4])
    assert v[:5] == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert t[-2] > 5e-9 and t[-1] == 1.0 and v[-1] == v[-2]
    with pytest.raises(SimError, match="run's end"):
        Bench(c, breakpoints=False)


def test_characterisation_read_state_decks_use_the_idle_pad(monkeypatch):
    from corner import characterise as ch
    from corner import runner
    # Read the decks as written: the copier needs the netlist files.
    monkeypatch.setattr(runner, "fix_sizes", lambda text, skip: text)
    c = SimpleNamespace(vdd=1.8, header="/nokit/h.spice", netlist="/nokit/n.spice")
    codes = dict(ch.NOMINAL)
    for text in (ch.delay_deck(c, [0, 127]), ch.strobe_deck(c, "short", codes),
                 ch.read_deck(c, "long", codes)[0]):
        calls = [ln for ln in text.splitlines() if ln.startswith("X") and "condax_pad" in ln]
        assert calls and all(ln.endswith(" condax_pad_idle") for ln in calls)
        assert ".subckt tx_drv_idle" in text and ".subckt lane_hold" in text
    # the write-state decks keep the whole driver
    edges = ch.edges_deck(c, [(8, 8)], codes)
    assert "condax_pad_idle" not in edges and " condax_pad" in edges


def test_run_folder_start_up_file_keeps_one_thread(tmp_path):
    from corner import runner
    deck = "* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    cpu = runner._run_ngspice(tmp_path / "run", deck, timeout=60)
    init = (tmp_path / "run" / ".spiceinit").read_text().split("\n")
    assert "set num_threads=1" in init and "set ngbehavior=hs" in init
    assert cpu >= 0
