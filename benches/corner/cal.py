"""In-situ calibration on transistors."""
import resource

from meas import impedance, wave

from .runner import Bench, SimError, bits_of, deck, levels_pwl

# Give each comparator one clock edge; read it once it has decided.
# The slicer's clk-to-q is 308 ps at ss (benches/slicer_tb.sp), so 0.65 ns
# after the edge leaves twice that.
T_EDGE = 0.1e-9
T_READ = T_EDGE + 0.65e-9
T_STOP = T_READ + 0.02e-9
# Step at most 50 ps: the circuit is static until the edge.
T_STEP = 50e-12
# The direct Newton from zero fails on these circuits after its 100
# iterations and gmin stepping then converges: go straight to gmin stepping
# (same pad levels and decisions, half the iterations).
OP_OPTIONS = ".options noopiter"


def zq_circuit(c):
    """The ZQ pin alone: condax_zq against the board's rzq, vmid from a kit
    divider matched as the DAC's own, one wclk edge from the bench."""
    b = Bench(c)
    b.static("zq_on_b", 0)
    b.bus("odt_code", 32, 6)
    b.src("wclk", levels_pwl([(T_EDGE, 1)], 0, c.vdd, 50e-12), 100)
    oc = " ".join(f"odt_code{k}" for k in range(6))
    return "\n".join([
        b.text(),
        f"XZQ {oc} zq_on_b wclk vmid zq_hi zq vdd vddq 0 condax_zq",
        f"Rzq zq 0 {c.rzq}",
        "* hold vmid as the DAC's divider does",
        "XRM1 vddq vmid 0 sky130_fd_pr__res_high_po w=1 l=120",
        "XRM2 vmid 0 0 sky130_fd_pr__res_high_po w=1 l=120",
        "XCM vmid 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        OP_OPTIONS])


def pd_circuit(c, odt_code, slew, duty, vref_code):
    """The DQ pin: condax_pad driving low against its own ODT at odt_code,
    both DQ slicers on the DAC at vref_code, the short channel with the DRAM
    in high impedance. One edge clocks both slicers from the bench."""
    b = Bench(c)
    for name, v in (("oe", 1), ("odt_en", 1), ("odt2_en", 0), ("dq_o", 0)):
        b.static(name, v)
    b.bus("pd_code", 32, 6)
    b.bus("slew", slew, 4)
    b.bus("duty", duty, 4)
    b.bus("odt_code", odt_code, 6)
    b.bus("vref_e", vref_code, 6)
    b.bus("vref_o", vref_code, 6)
    for clk in ("dqs_d", "dqs_db"):
        b.src(clk, levels_pwl([(T_EDGE, 1)], 0, c.vdd, 50e-12), 100)
    pads = ("dq_o oe odt_en odt2_en " + " ".join(f"pd_code{k}" for k in range(6)) + " "
            + " ".join(f"slew{k}" for k in range(4)) + " " + " ".join(f"duty{k}" for k in range(4))
            + " " + " ".join(f"odt_code{k}" for k in range(6)) + " dq vdd vddq vddq_odt 0")
    return "\n".join([
        b.text(),
        f"XPAD_DQ {pads} condax_pad",
        "XDAC " + " ".join(f"vref_e{k}" for k in range(6)) + " "
        + " ".join(f"vref_o{k}" for k in range(6)) + " vref_e vref_o vmid vddq 0 vref_dac",
        "* wires as in the slice",
        "Rw_ve vref_e vref_e_in 10", "Cw_ve vref_e_in 0 20f",
        "Rw_vo vref_o vref_o_in 10", "Cw_vo vref_o_in 0 20f",
        "Rw_dqin dq dq_in 5", "Cw_dqin dq_in 0 10f",
        "Rw_de dqs_d dqs_d_e 10", "Cw_de dqs_d_e 0 20f",
        "Rw_do dqs_db dqs_db_o 10", "Cw_do dqs_db_o 0 20f",
        "XSLE dq_in vref_e_in dqs_d_e qe qeb vdd 0 slicer",
        "XSLO dq_in vref_o_in dqs_db_o qo qob vdd 0 slicer",
        "Cw_qe qe 0 10f", "Cw_qo qo 0 10f",
        "* the short channel, the DRAM in high impedance",
        "XCH dq dq_far 0 ch_short",
        "XDQ dq_far 0 0 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
        "* Bypass off: with it, true gmin stepping ended on one ff sample with the",
        "* driver's inverters near mid-rail (dq_i 0, its inverter at 0.89 V), and",
        "* the trial's edge came before they settled.",
        ".options bypass=0",
        OP_OPTIONS])


class Calibration:
    """One libngspice, two small circuits read in turn (ZQ, then DQ), one
    comparator decision a trial code, each from its own operating point."""

    def __init__(self, c, rundir, slew, duty, vref_code, solver="gear"):
        from ngshared import Ngspice
        self.c, self.rundir, self.log = c, rundir, []
        self.slew, self.duty, self.vref_code, self.solver = slew, duty, vref_code, solver
        self.loaded = False
        rundir.mkdir(parents=True, exist_ok=True)
        self.trace = open(rundir / "decisions.txt", "w")
        self.ng = Ngspice(rundir)
        self.ng.cmd("set ngbehavior=hs")
        self.ng.cmd("set num_threads=1")

    def load(self, name, body, saves):
        """Read one circuit in place of the one before."""
        # Keep the netlist as written: fixed-size copies would draw the
        # kit's mismatch in another order, a different sample at one seed.
        text = deck(self.c, f"in-situ calibration, {name}", body, None, None, None, None,
                    solver=self.solver, fixed=False)
        (self.rundir / f"{name}.sp").write_text(text)
        if self.loaded:
            self.ng.cmd("remcirc")
        self.ng.cmd(f"source {name}.sp")
        self.loaded = True
        self.ng.cmd(f"save {' '.join(saves)}")

    def set_bus(self, name, value, n):
        for k, bit in enumerate(bits_of(value, n)):
            self.ng.cmd(f"alter v{name}{k}_s dc = {bit * self.c.vdd:.4f}")

    def decision(self, out, probe):
        """One trial from its operating point: the comparator's output after
        its edge, and the probed pad at the edge."""
        self.ng.cmd("destroy all", check=False)
        self.ng.cmd(f"tran {T_STEP:.3e} {T_STOP:.4e}")
        t = self.ng.vec("time")
        if t[-1] < T_READ:
            raise SimError(f"trial stopped at {t[-1]:.3e} s")
        q = float(wave.sample(t, self.ng.vec(out), [T_READ])[0]) > self.c.vdd / 2
        v = float(wave.sample(t, self.ng.vec(probe), [T_EDGE])[0])
        return q, v

    def _record(self, kind, code, v, strong):
        self.log.append((kind, code, v, strong))
        self.trace.write(f"{kind} {code} {v:.5f} {int(strong)}\n")
        self.trace.flush()
        print(f"# cal {kind} trial code {code:2d}: pad {v:.4f} V, "
              f"{'too strong' if strong else 'too weak'}", flush=True)

    def zq_decision(self, code):
        """True when the ZQ leg at this trim is stronger than rzq (the pad
        above vmid)."""
        self.set_bus("odt_code", code, 6)
        q, v = self.decision("zq_hi", "zq")
        self._record("zq", code, v, q)
        return q

    def pd_decision(self, code):
        """True when the pull-down at this code is stronger than the ODT (the
        pad below the even slicer's Vref)."""
        self.set_bus("pd_code", code, 6)
        q, v = self.decision("qe", "dq")
        self._record("pd", code, v, not q)
        return not q

    def calibrate(self):
        # Search the ZQ leg against rzq.
        self.load("zq", zq_circuit(self.c), ["zq_hi", "zq"])
        zq = impedance.sar_search(self.zq_decision, bits=6)
        if zq.saturated:
            raise SimError(f"ZQ search saturated at code {zq.code}: open or shorted ZQ")
        # Search the pull-down against the ODT at the ZQ code.
        self.load("pd", pd_circuit(self.c, zq.code, self.slew, self.duty, self.vref_code),
                  ["qe", "dq"])
        pd = impedance.sar_search(self.pd_decision, bits=6)
        if pd.saturated:
            raise SimError(f"pull-down search saturated at code {pd.code}")
        return zq.code, pd.code


def impedances(c, log, odt_code, pd_code):
    """ODT and pull-down at the found codes, from their trials' pad levels:
    the ZQ leg against rzq (six legs make the ODT), then the pull-down
    against the ODT."""
    v_zq = [v for kind, code, v, _ in log if kind == "zq" and code == odt_code]
    v_pd = [v for kind, code, v, _ in log if kind == "pd" and code == pd_code]
    if not v_zq or not v_pd:
        raise SimError(f"no trial at the found codes {odt_code}, {pd_code}")
    r_odt = impedance.pulldown_from_level(c.vdd - v_zq[-1], c.rzq, c.vdd) / 6
    return r_odt, impedance.pulldown_from_level(v_pd[-1], r_odt, c.vdd)


def cpu_s():
    """CPU seconds of this process and its finished children."""
    r = resource.getrusage(resource.RUSAGE_SELF)
    k = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime + k.ru_utime + k.ru_stime
