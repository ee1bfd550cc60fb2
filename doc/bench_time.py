"""Prints the README's table of CPU time by bench from a sign-off run's folder.

Each run is one single-threaded ngspice process (or one command), so its wall time, from its
command file to the last write of its log, stands for its CPU time.
"""
import os
import sys


def run_seconds(folder):
    for stem in ("run", "command"):
        start = os.path.join(folder, f"{stem}.log.cmd")
        end = os.path.join(folder, f"{stem}.log")
        if os.path.exists(start) and os.path.exists(end):
            return os.path.getmtime(end) - os.path.getmtime(start)
    return None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/bench_time.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    spec = argv[1]
    if not os.path.isdir(spec):
        print(f"no run folder at {spec}", file=sys.stderr)
        return 1
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        times = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))
                 if os.path.isdir(os.path.join(path, run))]
        if not times or None in times:
            print(f"{bench}: a run without its command file or log", file=sys.stderr)
            return 1
        rows.append((bench, len(times), sum(times) / 60, max(times) / 60))
    print("| bench | runs | CPU minutes | longest run, minutes |")
    print("|---|---|---|---|")
    for bench, count, total, longest in rows:
        print(f"| {bench} | {count} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
