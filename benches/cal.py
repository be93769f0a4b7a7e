#!/usr/bin/env python3
"""Calibration bench."""
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from corner.cal import Calibration, cpu_s, impedances  # noqa: E402
from corner.runner import Corner, SimError  # noqa: E402
from ngshared import NgError  # noqa: E402


def main():
    c = Corner()
    with open(ROOT / "benches" / "cal_codes.toml", "rb") as f:
        codes = tomllib.load(f)
    print(f"# cal at {c.name}: ZQ leg against rzq, then the DQ pull-down against its ODT",
          flush=True)
    cal = Calibration(c, c.dir / "cal", codes["slew"], codes["duty"], codes["vref_cal"])
    odt_code, pd_code = cal.calibrate()
    r_odt, r_pd = impedances(c, cal.log, odt_code, pd_code)
    print(f"odt_code = {odt_code}")
    print(f"pd_code = {pd_code}")
    print(f"odt_ohm = {r_odt:.2f}")
    print(f"pd_ohm = {r_pd:.2f}")
    print(f"trials = {len(cal.log)}")
    print(f"cpu_s = {cpu_s():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, NgError, ValueError, OSError) as exc:
        sys.stderr.write(f"cal: {exc}\n")
        sys.exit(1)
