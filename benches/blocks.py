#!/usr/bin/env python3
"""The CONDAX blocks at one corner: the signoff command bench `blocks`.

Runs from the project's root with signoff's environment; every deck it
writes includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Characterises the
blocks into $SIGNOFF_DIR/tables, trains on the model, and measures the pads
at the trained codes (benches/corner/blocks.py). Exits non-zero when a
simulation or the model fails.

    signoff sim signoff/condax.toml blocks --corner tt
"""
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner import blocks, train  # noqa: E402
from corner.runner import SimError  # noqa: E402

if __name__ == "__main__":
    try:
        blocks.main()
        # copy the tables out when asked (make model-tables)
        dest = os.environ.get("CONDAX_TABLES_OUT")
        if dest:
            src = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tables"
            shutil.copytree(src, dest, dirs_exist_ok=True)
            print(f"# tables copied to {dest}")
    except (SimError, train.TrainError, ValueError, OSError) as exc:
        sys.stderr.write(f"blocks: {exc}\n")
        sys.exit(1)
