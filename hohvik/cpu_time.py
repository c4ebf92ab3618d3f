"""Tabulates the run time of every testbench run in a signoff out folder."""

import argparse
import pathlib
import sys


class CpuTimeError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from the deck being written to the last log line, post script included.

    A command testbench has no deck: its command line, written as it starts, takes the deck's
    place, and its own log the run log's.
    """
    folder = pathlib.Path(folder)
    deck = folder / "run.sp"
    names = ("run.log", "post.log")
    if not deck.exists() and (folder / "command.log.cmd").exists():
        deck = folder / "command.log.cmd"
        names = ("command.log",)
    logs = [folder / name for name in names if (folder / name).exists()]
    if not deck.exists() or not logs:
        raise CpuTimeError(f"{folder} has no deck or no log")
    seconds = max(log.stat().st_mtime for log in logs) - deck.stat().st_mtime
    if seconds < 0:
        raise CpuTimeError(f"{folder}: its log is older than its deck")
    return seconds


def bench_times(out):
    """Run times by bench, from OUT/spec/BENCH/RUN."""
    benches = {}
    for bench in sorted(path for path in pathlib.Path(out, "spec").glob("*") if path.is_dir()):
        runs = [run for run in sorted(bench.iterdir())
                if (run / "run.sp").exists() or (run / "command.log.cmd").exists()]
        if runs:
            benches[bench.name] = [run_seconds(run) for run in runs]
    if not benches:
        raise CpuTimeError(f"no testbench run under {out}/spec")
    return benches


def table(benches):
    rows = []
    for name, seconds in benches.items():
        rows.append((name, len(seconds), sum(seconds) / len(seconds), max(seconds), sum(seconds) / 60))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="+", help="signoff out folders, such as build/signoff/hohvik")
    args = parser.parse_args(argv)
    try:
        rows = [row for out in args.out for row in table(bench_times(out))]
    except CpuTimeError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 2
    print("| Testbench | Runs | Mean per run (s) | Longest run (s) | Sum (min) |")
    print("|---|---|---|---|---|")
    for name, count, mean, longest, total in rows:
        print(f"| {name} | {count} | {mean:.1f} | {longest:.1f} | {total:.1f} |")
    print(f"| all | {sum(r[1] for r in rows)} | | | {sum(r[4] for r in rows):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
