#!/usr/bin/env python3
"""CPU time of every ngspice run, read from /proc while a sign-off run goes on."""

import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
# A run's last second of CPU can fall between two looks and is lost.
POLL_SECONDS = 1.0


def ngspice_processes(root):
    """{pid: (run folder, CPU seconds)} of the ngspice processes running under the folder root."""
    found = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            comm = Path(entry.path, "comm").read_text().strip()
            if comm != "ngspice":
                continue
            fields = Path(entry.path, "stat").read_text().rsplit(")", 1)[1].split()
            folder = os.readlink(Path(entry.path, "cwd"))
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        if not folder.startswith(root + os.sep):
            continue
        # utime and stime are fields 14 and 15 of stat, 12 and 13 after the name
        found[int(entry.name)] = (folder, (int(fields[11]) + int(fields[12])) / TICK)
    return found


def watch(table):
    # only the runs of this checkout, not those of other work on the machine
    root = os.getcwd()
    runs = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        now = time.time()
        for pid, (folder, cpu) in ngspice_processes(root).items():
            first = runs.get(pid, (folder, cpu, now, now))[2]
            runs[pid] = (folder, cpu, first, now)
        time.sleep(POLL_SECONDS)
    with open(table, "w") as stream:
        stream.write("pid\tfolder\tcpu_s\twall_s\n")
        for pid, (folder, cpu, first, last) in sorted(runs.items()):
            stream.write(f"{pid}\t{folder}\t{cpu:.1f}\t{last - first:.0f}\n")


def bench_of(folder):
    """The bench and point of a run folder under build/signoff/CONFIG/."""
    parts = Path(folder).parts
    if "signoff" not in parts:
        return folder, ""
    rest = parts[parts.index("signoff") + 1:]
    if "spec" in rest:
        rest = rest[rest.index("spec") + 1:]
        return rest[0], "/".join(rest[1:])
    return "/".join(rest[:2]), "/".join(rest[2:])


def report(table):
    lines = Path(table).read_text().splitlines()
    if not lines or lines[0].split("\t") != ["pid", "folder", "cpu_s", "wall_s"]:
        raise SystemExit(f"cpu_monitor: {table} has no header")
    benches = {}
    for line in lines[1:]:
        _, folder, cpu, wall = line.split("\t")
        name, _ = bench_of(folder)
        total, runs, longest, slowest = benches.get(name, (0.0, 0, 0.0, 0.0))
        benches[name] = (total + float(cpu), runs + 1, max(longest, float(cpu)), max(slowest, float(wall)))
    if not benches:
        raise SystemExit("cpu_monitor: no ngspice run was seen")
    print("CPU time of the ngspice runs (seen once a second):")
    print(f"{'bench':<28}{'runs':>6}{'CPU min':>10}{'longest run':>13}{'longest wall':>14}")
    for name, (total, runs, longest, slowest) in sorted(benches.items(), key=lambda item: -item[1][0]):
        print(f"{name:<28}{runs:>6}{total / 60:>10.1f}{longest / 60:>13.1f}{slowest / 60:>14.1f}")
    print(f"{'all':<28}{sum(b[1] for b in benches.values()):>6}{sum(b[0] for b in benches.values()) / 60:>10.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--report", action="store_true")
    args = parser.parse_args()
    if args.report:
        report(args.table)
    else:
        watch(args.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
