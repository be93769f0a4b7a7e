"""CPU seconds of the ngspice run that calls this script.

    .control ... shell python3 $ROOT/meas/ngspice_cpu.py ... .endc

ngspice's `rusage totalcputime` prints only elapsed time in this build, so a
deck calls this script at its end: it walks up from its own process to the
nearest ancestor named ngspice and prints `cpu_s = N`, that process's user
and system time. Exits non-zero when no ngspice ancestor is found or a stat
line does not parse.
"""
import os
import sys


def parse_stat(text):
    """(name, parent pid, CPU seconds) from one /proc/PID/stat line."""
    head, sep, tail = text.rpartition(")")
    if not sep or "(" not in head:
        raise ValueError("not a /proc stat line")
    name = head.split("(", 1)[1]
    f = tail.split()
    if len(f) < 13:
        raise ValueError("short /proc stat line")
    # fields after the name: state ppid ... utime (12th) stime (13th)
    ppid = int(f[1])
    ticks = int(f[11]) + int(f[12])
    return name, ppid, ticks / os.sysconf("SC_CLK_TCK")


def ngspice_cpu(pid, read=lambda p: open(f"/proc/{p}/stat").read()):
    """CPU seconds of the nearest ancestor of pid named ngspice."""
    for _ in range(16):
        name, ppid, cpu = parse_stat(read(pid))
        if name == "ngspice":
            return cpu
        if ppid <= 1:
            break
        pid = ppid
    raise ValueError("no ngspice ancestor")


def main():
    try:
        cpu = ngspice_cpu(os.getppid())
    except (OSError, ValueError) as e:
        sys.stderr.write(f"ngspice_cpu: {e}\n")
        return 1
    print(f"cpu_s = {cpu:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
