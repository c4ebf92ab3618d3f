"""Checks a macro transient against a reference memory and finds the worst read access time.

The operations are found from the input pins alone: a write on each rising WE, a read on each
rising RE while WE is low, and a read on each address change while RE is high and WE is low.
Each write stores the word on D. Each read must leave that word on Q before the next operation,
during each operation exactly the addressed wordline of its kind may rise, and ACK must toggle
exactly once between the operation's start and the next start.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROWS = 16
BITS = 16
MERGE_NS = 0.5   # address bits that cross within this window are one change
SAMPLE_BEFORE_NS = 0.1
ACK_LOW = 0.3    # ACK toggles are counted with hysteresis, as fractions of VDD
ACK_HIGH = 0.7


class CheckError(Exception):
    """A waveform file that can't be judged."""


def read_waves(path):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path} holds no waveform")
    names = [_plain(n) for n in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def crossings(time, wave, level):
    """Times of every crossing of level, each with its direction (+1 rising, -1 falling)."""
    above = wave > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        found.append((float(t), 1 if above[i + 1] else -1))
    return found


def toggles(time, wave, low, high):
    """Times of the 50% crossing of every pass through both levels, either way.

    A runt that turns back between the levels is no toggle.
    """
    middle = (low + high) / 2
    state = None
    crossed = None
    found = []
    for i, value in enumerate(wave):
        if i and (wave[i - 1] - middle) * (value - middle) < 0:
            crossed = float(time[i - 1] + (middle - wave[i - 1]) * (time[i] - time[i - 1])
                            / (value - wave[i - 1]))
        if value >= high and state != 1:
            if state is not None:
                found.append(crossed)
            state = 1
        elif value <= low and state != 0:
            if state is not None:
                found.append(crossed)
            state = 0
    return found


def ack_check(time, ack, we, operations, vdd):
    """ACK toggles of each operation between its start and the next start.

    A write's toggle must also come before WE falls, since the port rules keep WE
    high until ACK. Returns the number of operations that break either rule, and
    the longest delay from a start to its toggle.
    """
    edges = toggles(time, ack, ACK_LOW * vdd, ACK_HIGH * vdd)
    we_falls = [t for t, direction in crossings(time, we, vdd / 2) if direction < 0]
    errors = 0
    delays = []
    for index, (start, kind, _) in enumerate(operations):
        end = operations[index + 1][0] if index + 1 < len(operations) else float("inf")
        own = [t for t in edges if start <= t < end]
        if len(own) != 1:
            errors += 1
            continue
        if kind == "write":
            fall = next((t for t in we_falls if t > start), float("inf"))
            if own[0] > fall:
                errors += 1
                continue
        delays.append(own[0] - start)
    return errors, (max(delays) if delays else None)


def value_at(time, wave, at):
    return float(np.interp(at, time, wave))


def find_operations(waves, threshold):
    """Start time, kind and address of every operation, from the pins."""
    time = waves["time"]
    events = []
    for t, direction in crossings(time, waves["we"], threshold):
        if direction > 0:
            events.append((t, "write"))
    for t, direction in crossings(time, waves["re"], threshold):
        if direction > 0 and value_at(time, waves["we"], t) < threshold:
            events.append((t, "read"))

    changes = sorted(t for bit in range(4) for t, _ in crossings(time, waves[f"a{bit}"], threshold))
    groups = []
    for t in changes:
        if groups and t - groups[-1][-1] < MERGE_NS * 1e-9:
            groups[-1].append(t)
        else:
            groups.append([t])
    for group in groups:
        first, last = group[0], group[-1]
        settled = last + MERGE_NS * 1e-9
        if (value_at(time, waves["re"], first) > threshold
                and value_at(time, waves["we"], first) < threshold
                and value_at(time, waves["we"], settled) < threshold):
            events.append((first, "read"))

    operations = []
    for t, kind in sorted(events):
        settled = t + MERGE_NS * 1e-9
        address = sum((value_at(time, waves[f"a{bit}"], settled) > threshold) << bit for bit in range(4))
        operations.append((t, kind, address))
    return operations


def check(waves):
    """Returns the figures of one macro run."""
    for name in ["time", "vdd_macro", "re", "we", "ack"] + [f"a{b}" for b in range(4)] \
            + [f"d{b}" for b in range(BITS)] + [f"q{b}" for b in range(BITS)] \
            + [f"rwl{r}" for r in range(ROWS)] + [f"wwl{r}" for r in range(ROWS)]:
        if name not in waves:
            raise CheckError(f"the waveform has no {name}")
    time = waves["time"]
    threshold = 0.5 * float(waves["vdd_macro"][-1])
    if threshold <= 0:
        raise CheckError("the supply never came up")

    operations = find_operations(waves, threshold)
    if not operations:
        raise CheckError("no operation found on the pins")

    memory = {}
    bit_errors = 0
    wordline_errors = 0
    unwritten_reads = 0
    access = []
    for index, (start, kind, address) in enumerate(operations):
        end = operations[index + 1][0] if index + 1 < len(operations) else float(time[-1])
        window = (time >= start) & (time <= end)

        # WORDLINES: exactly the addressed row of the operation's kind
        own, other = ("rwl", "wwl") if kind == "read" else ("wwl", "rwl")
        for row in range(ROWS):
            raised = float(np.max(waves[f"{own}{row}"][window])) > threshold
            stray = float(np.max(waves[f"{other}{row}"][window])) > threshold
            wordline_errors += int(raised != (row == address)) + int(stray)

        if kind == "write":
            memory[address] = [value_at(time, waves[f"d{b}"], start) > threshold for b in range(BITS)]
            continue

        if address not in memory:
            unwritten_reads += 1
            continue
        expected = memory[address]
        sample = end - SAMPLE_BEFORE_NS * 1e-9
        for b in range(BITS):
            q = waves[f"q{b}"]
            before = value_at(time, q, start) > threshold
            after = value_at(time, q, sample) > threshold
            if after != expected[b]:
                bit_errors += 1
                continue
            if before != after:
                moved = [t for t, _ in crossings(time, q, threshold) if start <= t <= sample]
                access.append(moved[-1] - start)

    supply = float(waves["vdd_macro"][-1])
    ack_errors, ack_delay = ack_check(time, waves["ack"], waves["we"], operations, supply)

    return {
        "operations": len(operations),
        "reads": sum(1 for op in operations if op[1] == "read"),
        "writes": sum(1 for op in operations if op[1] == "write"),
        "data_errors": bit_errors,
        "wordline_errors": wordline_errors,
        "unwritten_reads": unwritten_reads,
        "ack_errors": ack_errors,
        "bit_errors": bit_errors + wordline_errors + unwritten_reads + ack_errors,
        "read_access_ns": max(access) * 1e9 if access else None,
        "ack_ns": ack_delay * 1e9 if ack_delay is not None else None,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="macro_waves.txt")
    parser.add_argument("--writes", type=int, required=True, help="writes the bench makes")
    parser.add_argument("--reads", type=int, required=True, help="reads the bench makes")
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero on any error, for a bench whose own figure is not the error count")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = check(read_waves(folder / args.file))
        if figures["writes"] != args.writes or figures["reads"] != args.reads:
            raise CheckError(f"found {figures['writes']} writes and {figures['reads']} reads on the pins, "
                             f"expected {args.writes} and {args.reads}")
        if figures["read_access_ns"] is None:
            raise CheckError("no read changed any output bit, so there is no access time")
    except CheckError as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 2
    for name in ("operations", "data_errors", "wordline_errors", "unwritten_reads", "ack_errors", "bit_errors"):
        print(f"{name} = {figures[name]}")
    print(f"read_access_ns = {figures['read_access_ns']:.4f}")
    if figures["ack_ns"] is not None:
        print(f"ack_ns = {figures['ack_ns']:.4f}")
    if args.strict and figures["bit_errors"]:
        print(f"macro_check: {figures['bit_errors']} errors in the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
