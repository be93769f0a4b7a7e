#!/usr/bin/env python3
"""Training on the model."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
MODEL = ROOT / "build" / "model" / "condax_model"
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# what the lane and the blocks bench take from the model's output
CODES = ("odt_code", "pd_code", "slew", "duty", "vref_e", "vref_o", "dqs_code")
REQUIRED = CODES + ("model_eye_ui", "train_us", "window_ui")
RANGES = dict(odt_code=63, pd_code=63, slew=15, duty=15, vref_e=63, vref_o=63, dqs_code=127)


class TrainError(RuntimeError):
    pass


class ModelMissing(TrainError):
    """The project has no model to build yet (no `model` target)."""


def build_model(log):
    """`make model` (make rebuilds it only when the logic or the model's
    sources changed, so a binary left from older logic is never used); its
    output to log."""
    mk = (ROOT / "Makefile").read_text()
    if not re.search(r"^model\s*:", mk, re.M):
        raise ModelMissing("the Makefile has no target 'model': the link model is not built")
    with open(log, "w") as f:
        p = subprocess.Popen(["make", "-C", str(ROOT), "model"], stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    if rc != 0 or not MODEL.exists():
        raise TrainError(f"make model failed (exit {rc}); see {log}")
    return ru.ru_utime + ru.ru_stime


def parse_figures(text):
    """{name: float} from `name = number` lines; a name printed twice with
    different values, or a required name missing or out of range, raises."""
    figs = {}
    for ln in text.splitlines():
        m = FIG.match(ln)
        if not m:
            continue
        name, val = m.group(1), float(m.group(2))
        if name in figs and figs[name] != val:
            raise TrainError(f"the model printed {name} twice: {figs[name]} and {val}")
        figs[name] = val
    missing = [k for k in REQUIRED if k not in figs]
    if missing:
        raise TrainError(f"the model printed no {', '.join(missing)}")
    for k, top in RANGES.items():
        v = figs[k]
        if v != int(v) or not 0 <= v <= top:
            raise TrainError(f"trained {k} = {v} is not a code in 0 .. {top}")
    for k in ("model_eye_ui", "train_us", "window_ui"):
        if not figs[k] == figs[k] or figs[k] in (float("inf"), float("-inf")):
            raise TrainError(f"the model's {k} is {figs[k]}")
    return figs


def run_model(tables, workdir, channel="long"):
    """Run the model on a table folder, training on one channel; returns
    (figures, output, CPU-s)."""
    if channel not in ("long", "short"):
        raise TrainError(f"no channel {channel!r}: long or short")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cpu = build_model(workdir / "make_model.log")
    with open(workdir / "model.log", "w") as f:
        p = subprocess.Popen([str(MODEL), "--tables", str(tables), "--channel", channel],
                             cwd=workdir, stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    cpu += ru.ru_utime + ru.ru_stime
    out = (workdir / "model.log").read_text(errors="replace")
    rc = os.waitstatus_to_exitcode(status)
    if rc != 0:
        raise TrainError(f"the model failed (exit {rc}): {out.strip().splitlines()[-1:]}")
    return parse_figures(out), out, cpu


def trained_codes(c, tables=None):
    """The codes that the logic trained on the model at corner c, for the
    lane and the blocks bench: odt_code, pd_code, slew, duty, vref_e, vref_o,
    dqs_code as ints, and model_eye_ui (the model's read eye width on the
    long channel). tables: the corner's table folder (default: written by
    the characterisation into $SIGNOFF_DIR/tables)."""
    tables = pathlib.Path(tables or c.dir / "tables")
    figs, _, _ = run_model(tables, c.dir / "train")
    out = {k: int(figs[k]) for k in CODES}
    out["model_eye_ui"] = figs["model_eye_ui"]
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tables", required=True)
    ap.add_argument("--work", default=str(ROOT / "build" / "train"))
    ap.add_argument("--channel", default="long", choices=("long", "short"))
    a = ap.parse_args()
    t0 = time.time()
    print(f"# training on the model with the tables in {a.tables}, {a.channel} channel", flush=True)
    figs, _, cpu = run_model(pathlib.Path(a.tables).resolve(), a.work, a.channel)
    for k, v in figs.items():
        print(f"{k} = {v:g}")
    print(f"cpu_s_train = {cpu:.1f}")
    print(f"# wall {time.time() - t0:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (TrainError, OSError) as exc:
        sys.stderr.write(f"train: {exc}\n")
        sys.exit(1)
