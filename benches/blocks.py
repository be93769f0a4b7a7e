#!/usr/bin/env python3
"""The blocks bench."""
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
