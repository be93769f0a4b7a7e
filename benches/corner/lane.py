"""Lane run circuits by direction."""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SLICE = ROOT / "blocks" / "condax_slice.sp"
DRV = ROOT / "blocks" / "tx_drv.sp"
PAD = ROOT / "blocks" / "condax_pad.sp"

# Keep the slice's elements that each direction needs. A write holds the
# write path and every device on the three pads (both DQ slicers and dqs_rx
# idle); a read holds the read path and every device on the pads (the
# drivers off). ZQ sits on neither path nor on the three pads.
PADS = {"XPAD_DQ", "XPAD_T", "XPAD_C", "Cw_dqo", "Cw_dqso", "Cw_dqsob", "Rw_dqin", "Cw_dqin", "XSLE", "XSLO", "Cw_qe", "Cw_qo",
        "XDRX", "Cw_dqsr", "Cw_dqsbr", "Rw_ve", "Cw_ve", "Rw_vo", "Cw_vo",
        "Rw_de", "Cw_de", "Rw_do", "Cw_do"}
KEEP = {
    "write": PADS | {"XSER"},
    "read": PADS | {"XDAC", "XDLY", "XDES"},
}
LEFT_OUT = {"write": ("XZQ", "XDAC", "XDLY", "XDES"), "read": ("XSER", "XZQ")}

# Hold each left-out block's nets at its idle level with kit devices.
# lane_hold: a kit inverter whose input sits at a rail; lane_load: a kit
# inverter whose gates load a net as the left-out stage's input does. Both
# run from vdd_hold, a rail the energy leaves out (the idle blocks' own
# current is added from their idle runs).
HOLD_CELLS = """\
.subckt lane_hold y a vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the delay line's inverter: holds a static net
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum nfet
.ends lane_hold
.subckt lane_load a vdd vss wn=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ 2:1 p/n, the input stage's gate area
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ wn from the stage it stands for
.ends lane_load
"""


# An idle driver behind a pad (the three pads of a read run): keep the
# stages that hold its output gates and every device on the pad, as the
# block has them; kit inverters hold the kept stages' inputs at their idle
# levels (oe low, odt_en high), from the driver's own vdd.
IDLE_DRV_KEEP = {
    "XIDQ1", "XIDQ2",                                   # dqt follows dq_i
    "XG1", "XG2", "XG3",                                # hold the three segment gates low
    "XK0", "XK1", "XK2", "XK3", "XK4", "XK5",           # the code drivers' enables
    "XD20", "XD21", "XD22", "XD23", "XD24", "XD25",     # hold the branch gates low
    "XRB1", "XMB1", "XRB2", "XMB2", "XRB3", "XMB3",     # on the pad
    "XB0", "XB1", "XB2", "XB3", "XB4", "XB5",
    "XU4", "XU2I", "XU2"}                               # drive the ODT groups' gates
IDLE_DRV_HOLD = [
    "XHM1 m1 vss vdd vss lane_hold $ m1 high: the first segment's gate low",
    "XHM2 m2 vss vdd vss lane_hold $ m2 high: the middle segment and the code branches off",
    "XHM3 m3 vss vdd vss lane_hold $ m3 high: the last segment's gate low",
    "XHEM em vss vdd vss lane_hold $ no request in the path: em high"]


def _subckt(text, name):
    """The logical lines of .subckt name up to its own .ends, nested
    definitions included."""
    lines, depth = [], 0
    for ln in _logical_lines(text):
        t = ln.split("$")[0].split()
        key = t[0].lower() if t else ""
        if depth == 0 and key == ".subckt" and t[1] == name:
            depth = 1
            lines.append(ln)
            continue
        if depth:
            lines.append(ln)
            if key == ".subckt":
                depth += 1
            elif key == ".ends":
                depth -= 1
                if depth == 0:
                    return lines
    raise ValueError(f"no complete .subckt {name}")


def idle_pad(drv_text=None, pad_text=None):
    """condax_pad_idle and tx_drv_idle: the pad assembly with its driver
    reduced to the stages that hold the output gates."""
    drv = _subckt(DRV.read_text() if drv_text is None else drv_text, "tx_drv")
    out, depth, seen = [], 0, set()
    for ln in drv:
        t = ln.split("$")[0].split()
        key = t[0].lower() if t else ""
        if key == ".subckt":
            depth += 1
            if depth == 1:
                out.append(ln.replace(".subckt tx_drv ", ".subckt tx_drv_idle ", 1))
                continue
        elif key == ".ends":
            depth -= 1
            if depth == 0:
                out += IDLE_DRV_HOLD + [".ends tx_drv_idle"]
                continue
        if depth == 1 and t and not key.startswith((".", "*")):
            seen.add(t[0])
            if t[0] not in IDLE_DRV_KEEP:
                continue
        out.append(ln)
    missing = IDLE_DRV_KEEP - seen
    if missing:
        raise ValueError(f"tx_drv has no {sorted(missing)}")
    pad = _subckt(PAD.read_text() if pad_text is None else pad_text, "condax_pad")
    pad[0] = pad[0].replace(".subckt condax_pad ", ".subckt condax_pad_idle ", 1)
    pad[-1] = ".ends condax_pad_idle"
    drv_calls = [k for k, ln in enumerate(pad) if ln.split()[-1:] == ["tx_drv"]]
    if len(drv_calls) != 1:
        raise ValueError("condax_pad does not call tx_drv once")
    pad[drv_calls[0]] = pad[drv_calls[0]].rsplit(" ", 1)[0] + " tx_drv_idle"
    return "\n".join(out + pad) + "\n"


def _vref_divider(code):
    """Kit poly divider at the DAC's tap for code: (0.472 + 0.007063 code) VDDQ."""
    ratio = 0.472 + 0.007063 * code
    lb = round(160 * ratio, 2)
    lt = round(160 - lb, 2)
    return [f"XRVT vddq_hold vref_hold vss sky130_fd_pr__res_high_po w=1 l={lt} $ DAC tap at code {code}; long, so the heads hardly count",
            f"XRVB vref_hold vss vss sky130_fd_pr__res_high_po w=1 l={lb} $ 160 um in all, about 52 kohm: 35 uA",
            "Rh_ve vref_hold vref_e 1", "Rh_vo vref_hold vref_o 1"]


HOLDERS = {
    # Hold the ZQ comparator's clock load, the DAC, the delay line and the
    # deserialiser's loads during a write.
    "write": lambda code: [
        "Rw_wz wclk wclk_z 10", "Cw_wz wclk_z vss 20f",
        "XLWZ wclk_z vdd_hold vss lane_load wn=12 $ the comparator's 12 um tail switch",
        *_vref_divider(code),
        "XLDR dqs_r vdd_hold vss lane_load wn=0.84 $ the delay line's first inverter",
        "XLDB dqsb_r vdd_hold vss lane_load wn=0.84 $ as XLDR",
        "XHDD dqs_d vdd_hold vdd_hold vss lane_hold $ dqs_en low: dqs_d low",
        "XHDB dqs_db vss vdd_hold vss lane_hold $ and dqs_db high",
        "XLQE qe vdd_hold vss lane_load wn=0.84 $ the deserialiser's input flop",
        "XLQO qo vdd_hold vss lane_load wn=0.84 $ as XLQE"],
    # Hold the serialiser's outputs at their read levels: dq_o high (words
    # of ones), dqs_o low and dqs_ob high (static preamble).
    "read": lambda code: [
        "XHDQ dq_o vss vdd_hold vss lane_hold $ words of ones: dq_o high",
        "XHSO dqs_o vdd_hold vdd_hold vss lane_hold $ static preamble: dqs_o low",
        "XHSB dqs_ob vss vdd_hold vss lane_hold $ and dqs_ob high"],
}

HOLD_RAILS = {"write": ["vdd_hold", "vddq_hold"], "read": ["vdd_hold"]}

# Drop the left-out blocks' ports from each run circuit's.
DROP = {
    "write": ["zq_on_b", "zq_hi", "zq", "rd_rst_b", "rclk"] + [f"q{k}" for k in range(8)]
    + [f"vref_e{k}" for k in range(6)] + [f"vref_o{k}" for k in range(6)]
    + [f"dqs_code{k}" for k in range(7)],
    "read": [f"d{k}" for k in range(16)] + ["ck0", "ck90", "ck180", "ck270", "dqs_ph0", "dqs_ph1",
                                            "wr_rst_b", "wclk", "zq_on_b", "zq_hi", "zq"],
}


def _logical_lines(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def slice_parts(text=None):
    """The slice's ports and its elements as {name: line}."""
    text = SLICE.read_text() if text is None else text
    ports, elems, inside = None, {}, False
    for ln in _logical_lines(text):
        s = ln.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        t = s.split()
        if t[0].lower() == ".subckt" and t[1] == "condax_slice":
            ports, inside = t[2:], True
        elif t[0].lower() == ".ends":
            inside = False
        elif inside:
            if t[0] in elems:
                raise ValueError(f"element {t[0]} twice in the slice")
            elems[t[0]] = s
    if ports is None:
        raise ValueError("no .subckt condax_slice in the slice file")
    return ports, elems


def run_ports(direction, slice_text=None):
    ports, _ = slice_parts(slice_text)
    drop = set(DROP[direction])
    return [p for p in ports if p not in drop] + HOLD_RAILS[direction]


def run_circuit(direction, vref_code, slice_text=None):
    """The subcircuit condax_<direction>: the slice's elements that the run
    needs, nets of the left-out blocks held by kit devices."""
    ports, elems = slice_parts(slice_text)
    missing = (KEEP[direction] | set(LEFT_OUT[direction])) - set(elems)
    if missing:
        raise ValueError(f"the slice has no {sorted(missing)}")
    unknown = set(elems) - KEEP[direction] - set(LEFT_OUT[direction])
    if unknown:
        raise ValueError(f"slice elements {sorted(unknown)} are in no run list")
    rp = run_ports(direction, slice_text)
    lines = [f"* the slice for a {direction} run (left out: {', '.join(LEFT_OUT[direction])})",
             HOLD_CELLS.rstrip()]
    body = [elems[n] for n in elems if n in KEEP[direction]] + HOLDERS[direction](vref_code)
    if direction == "read":
        # Reduce the three pads' idle drivers.
        lines.append(idle_pad().rstrip())
        pads = [k for k, ln in enumerate(body) if ln.split()[-1] == "condax_pad"]
        if len(pads) != 3:
            raise ValueError(f"the read run has {len(pads)} condax_pad calls, not 3")
        for k in pads:
            body[k] = body[k].rsplit(" ", 1)[0] + " condax_pad_idle"
    lines.append(f".subckt condax_{direction} " + " ".join(rp))
    lines += body + [f".ends condax_{direction}"]
    # Check that every port reaches an element.
    used = {tok for ln in body for tok in ln.split()[1:]}
    dangling = [p for p in rp if p not in used]
    if dangling:
        raise ValueError(f"ports {dangling} reach no element of the {direction} run")
    return "\n".join(lines) + "\n"
