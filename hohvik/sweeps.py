"""Runs the sweeps that stay outside CI and writes their summary to doc/sweeps.rst."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")
# An ngspice error line, a failed measure, or a stopped run. "Warning: ... stepping failed" is
# not one: ngspice then goes on to its next way of finding the operating point.
STOPPED = re.compile(r"^\s*error\b|timestep too small|^\s*meas\w*\b.*\bfailed\b|interrupted|aborted",
                     re.IGNORECASE)

# Which end of each figure is the worse one. A figure not listed is reported as a range.
WORSE = {
    "low_margin_mv": min, "high_margin_mv": min, "hold_snm_mv": min, "write_margin_mv": min,
    "latch_errors": max, "bit_errors": max, "settle_ns": max, "sen_delay_ns": max,
    "read_access_ns": max, "low_margin_excess_mv": min, "latch_slack_ps": min,
    "write_margin_wbl_mv": min, "write_margin_wblb_mv": min,
}

CROSSINGS = ["ss_hot_low", "ff_hot_low", "ss_cold_bcs", "ff_hot_wcs"]
MAIN = "signoff/hohvik.toml"
REPLICA = "signoff/replica.toml"
CROSSING_MAIN = "sweeps/crossings.toml"
CROSSING_REPLICA = "sweeps/replica_crossings.toml"


class SweepError(ValueError):
    pass


def plan():
    """Every sweep: its name, the signoff sim arguments and the bench whose runs it reads."""
    sweeps = []
    for corner in CROSSINGS:
        for bench in ("snm", "write", "column", "powerup"):
            sweeps.append((f"{bench}_{corner}", [CROSSING_MAIN, bench, "--corner", corner, "--samples", "0"], bench))
        sweeps.append((f"replica_{corner}", [CROSSING_REPLICA, "replica", "--corner", corner], "replica"))
    for corner in ("sf_cold", "ss_cold"):
        sweeps.append((f"column_300_{corner}", [MAIN, "column", "--corner", corner, "--samples", "300"], "column"))
    sweeps.append(("write_300_ff_hot", [MAIN, "write", "--corner", "ff_hot", "--samples", "300"], "write"))
    sweeps.append(("skew_ff_hot", [CROSSING_MAIN, "skew", "--corner", "ff_hot"], "skew"))
    for corner in ("ss_cold", "tt"):
        for strength in ("100", "85", "75", "65", "60", "45", "30", "25"):
            for tmargin in ("0", "1"):
                patch = [] if strength == "100" else ["--patch", f"sweeps/patches/read_stack_{strength}.patch"]
                sweeps.append((f"screen_{corner}_{strength}_tmargin{tmargin}",
                               patch + [MAIN, "column", "--corner", corner, "--samples", "0",
                                        "--at", f"tmargin={tmargin}"], "column"))
    return sweeps


def read_figures(path):
    """The `name = number` lines of one run log. A missing or unreadable log raises SweepError."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if NUMBER.match(text):
            figures[name] = float(text)
        elif text[0] in "+-.0123456789" or text.lower().strip("+-") in ("nan", "inf", "infinity"):
            raise SweepError(f"{path}: {name} = {text} is not a number")
    return figures


def collect(folder, bench):
    """Figures of every run of one bench in a signoff out folder, by run name.

    The deck's run.log and a post script's post.log are both read. A run whose logs hold no
    figure, or tell that ngspice or a measure stopped, is returned with an empty dict, so it is
    counted as failed. A folder with no run at all raises SweepError.
    """
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/run.log"))
    if not logs:
        raise SweepError(f"no run of {bench} under {folder}")
    runs = {}
    for log in logs:
        figures = read_figures(log)
        texts = [log.read_text()]
        post = log.with_name("post.log")
        if post.exists():
            figures.update(read_figures(post))
            texts.append(post.read_text())
        if any(STOPPED.search(line) for text in texts for line in text.splitlines()):
            figures = {}
        runs[log.parent.name] = figures
    return runs


def worst(runs, figure):
    """The worse value of a figure over runs and the run that gave it, by the WORSE table."""
    pick = WORSE.get(figure)
    if pick is None:
        raise SweepError(f"no worse direction is known for {figure}")
    values = [(figures[figure], name) for name, figures in runs.items() if figure in figures]
    if not values:
        raise SweepError(f"no run gave {figure}")
    value = pick(value for value, _ in values)
    return value, next(name for v, name in values if v == value)


def summarise(name, runs):
    """One table row per figure that has a worse direction, with the failed-run count."""
    failed = sorted(run for run, figures in runs.items() if not figures)
    rows = []
    names = sorted({figure for figures in runs.values() for figure in figures if figure in WORSE})
    for figure in names:
        value, where = worst(runs, figure)
        count = sum(1 for figures in runs.values() if figure in figures)
        rows.append((name, figure, f"{value:.4g}", where, f"{count} of {len(runs)}"))
    if not rows:
        rows.append((name, "(none)", "", "", f"0 of {len(runs)}"))
    return rows, failed


def run_one(name, arguments, out_root, cores):
    out = out_root / name
    command = ["signoff", "sim"]
    patch = None
    if arguments[0] == "--patch":
        patch, arguments = arguments[1], arguments[2:]
    if patch:
        return run_patched(name, patch, arguments, out_root, cores)
    command += arguments + ["-j", str(cores), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out_root / f"{name}.stdout").write_text(result.stdout + result.stderr)
    return out


def run_patched(name, patch, arguments, out_root, cores):
    """Applies a deliberate test bug to a copy of the tree and runs the sweep there."""
    copy = (out_root / f"{name}.tree").resolve()
    subprocess.run(["rm", "-rf", str(copy)], check=True)
    subprocess.run(["git", "worktree", "add", "--detach", "-f", str(copy)], check=True, capture_output=True)
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(pathlib.Path(patch).resolve())], check=True)
    subprocess.run(["make", "-s", "-C", str(copy), "layout"], check=True)
    out = (out_root / name).resolve()
    result = subprocess.run(["signoff", "sim"] + arguments + ["-j", str(cores), "--out", str(out)],
                            capture_output=True, text=True, cwd=copy)
    (out_root / f"{name}.stdout").write_text(result.stdout + result.stderr)
    subprocess.run(["git", "worktree", "remove", "--force", str(copy)], check=False, capture_output=True)
    return out


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_report(path, sections, command, not_run=(), run_commit=None):
    lines = [
        ".. Written by hohvik/sweeps.py (make sweeps). Rerun it to renew the figures.",
        "",
        "Sweeps outside CI",
        "=================",
        "",
        f"Summarised by ``{command}`` on {datetime.date.today().isoformat()} at commit {commit()}, from",
        f"the run folders of ``make sweeps`` made at commit {run_commit or commit()}",
        "(schematic netlists with the replica column extracted",
        "from its layout; the crossings and the screen on nominal devices). Every figure is the",
        "worse one over the runs of its sweep. A run that gave no figure is listed as failed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sweep",
        "     - Figure",
        "     - Worse value",
        "     - Run",
        "     - Runs with the figure",
    ]
    failures = []
    for rows, failed, name in sections:
        for row in rows:
            lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
        failures += [f"- {name}: {run}" for run in failed]
    lines += ["", "Failed runs", "-----------", ""]
    lines += failures or ["None."]
    lines += ["", "Not run", "-------", ""]
    lines += [f"- {name}" for name in not_run] or ["None."]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--report", default="doc/sweeps.rst")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--only", help="run the sweeps whose names start with this")
    parser.add_argument("--collect", action="store_true",
                        help="run nothing, summarise the run folders already under --out")
    parser.add_argument("--run-commit", help="with --collect: the commit the runs were made at")
    args = parser.parse_args(argv)

    out_root = pathlib.Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    sections = []
    not_run = []
    for name, arguments, bench in plan():
        if args.only and not name.startswith(args.only):
            continue
        folder = out_root / name if args.collect else run_one(name, arguments, out_root, args.cores)
        try:
            runs = collect(folder, bench)
        except SweepError:
            not_run.append(name)
            continue
        rows, failed = summarise(name, runs)
        sections.append((rows, failed, name))
    command = "python3 -m hohvik.sweeps" + (f" --only {args.only}" if args.only else "") + \
        (" --collect" if args.collect else "")
    write_report(args.report, sections, command, not_run, args.run_commit if args.collect else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
