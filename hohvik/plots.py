"""Draws the datasheet's curves from the run folders of a signoff run.

    python3 -m hohvik.plots build/signoff/hohvik doc

The butterfly comes from the hold SNM bench at tt and 0.9 V, the read from the column bench at
ss_cold (its first mismatch sample), and the access over the corners from the macro rows.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hohvik.wavefile import read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
READ_TRACES = [
    ("v(a0)", "A0"),
    ("v(re)", "RE"),
    ("v(xdut.rwl0)", "RWL0"),
    ("v(xdut.xreplica.rbl)", "replica bitline"),
    ("v(xdut.sen)", "SEN"),
    ("v(xdut.le15)", "LE, far latch"),
    ("v(rbl)", "data bitline"),
    ("v(q)", "Q"),
]


class PlotError(Exception):
    pass


def read_columns(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        names = Path(path).read_text().splitlines()[0].split()
    except (OSError, IndexError) as failure:
        raise PlotError(f"cannot read the vector names of {path}: {failure}") from failure
    table = read_table(path, len(names), PlotError)
    return {name: table[:, index] for index, name in enumerate(names)}


def run_folder(run, bench, name):
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def butterfly(run, out):
    folder = run_folder(run, "snm", "tt_vdd_0.9_sample_1")
    columns = read_columns(folder / "snm_curves.txt")
    sweep, q, qb = columns["v-sweep"], columns["v(q)"], columns["v(qb)"]
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=110)
    axes.plot(sweep, q, label="half A")
    axes.plot(qb, sweep, label="half B, mirrored")
    axes.set_xlabel("Q of half B, input of half A (V)")
    axes.set_ylabel("Q of half A, input of half B (V)")
    axes.set_title("Hold butterfly, tt, 0.9 V, sample 1")
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "butterfly_0v9.png")
    plt.close(figure)


def read_waveform(run, out):
    folder = run_folder(run, "column", "ss_cold_sample_1")
    columns = read_columns(folder / "column_waves.txt")
    time = columns["time"] * 1e9
    sen = columns["v(xdut.sen)"]
    vdd = float(np.max(columns["v(q)"]))
    # The read of a stored 1, the first read, from its RE edge
    rises = np.flatnonzero((columns["v(re)"][:-1] < vdd / 2) & (columns["v(re)"][1:] >= vdd / 2))
    if len(rises) < 1 or not np.any(sen > vdd / 2):
        raise PlotError(f"{folder}: no read in column_waves.txt")
    start = time[rises[0]] - 1.0
    window = (time >= start) & (time <= start + 14.0)
    figure, panels = plt.subplots(len(READ_TRACES), 1, sharex=True, figsize=(6.0, 7.0), dpi=110)
    for panel, (name, label) in zip(panels, READ_TRACES):
        if name not in columns:
            raise PlotError(f"{folder}: no {name} in column_waves.txt")
        panel.plot(time[window] - start, columns[name][window])
        panel.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        panel.set_ylim(-0.1, vdd + 0.1)
        panel.tick_params(labelsize=7)
    panels[-1].set_xlabel("time from 1 ns before RE (ns)")
    panels[0].set_title("Read of a stored 1, ss_cold, 0.9 V, -40 C, sample 1")
    figure.tight_layout()
    figure.savefig(out / "read_ss_cold.png")
    plt.close(figure)


def access_over_corners(run, out):
    values = Path(run) / "spec" / "values.csv"
    if not values.is_file():
        raise PlotError(f"no {values}")
    worst = {}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "read_access":
                continue
            corner = row["where"].split()[0]
            worst[corner] = max(worst.get(corner, 0.0), float(row["value"]))
    missing = [corner for corner in CORNERS if corner not in worst]
    if missing:
        raise PlotError(f"{values}: no read_access at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=110)
    axes.bar(CORNERS, [worst[corner] for corner in CORNERS])
    axes.axhline(8.0, color="black", linestyle="--", linewidth=1, label="limit, 8 ns")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Read access, worse pattern, extracted replica")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "access_corners.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/hohvik")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        butterfly(args.run, out)
        read_waveform(args.run, out)
        access_over_corners(args.run, out)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
