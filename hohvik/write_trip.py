import os
import sys

import numpy as np

from hohvik.wavefile import read_table

# One sweep a write bitline: WBL pulls Q down with WBLB held high, WBLB pulls QB down with WBL held high.
SWEEP_FILES = ("write_sweep_wbl.txt", "write_sweep_wblb.txt")
EARLY_V = 0.010  # a flip with the bitline this close to VDD is not a write


class WriteTripError(ValueError):
    pass


def read_sweep(path):
    """Read time, VDD, the swept bitline, the node it pulls down and the other node."""
    data = read_table(path, 5, WriteTripError)
    return tuple(data[:, column] for column in range(5))


def write_trip_voltage(bitline, q, qb, time=None, vdd=None):
    """Return the bitline voltage (volts) at which Q first falls below QB.

    The arrays are samples in time order of a record that starts with Q=1 and
    ends after the bitline has been swept down. The crossing is interpolated
    linearly between the two samples around it. With time and vdd given, a flip
    before the bitline has left VDD by EARLY_V is rejected: the cell then flipped
    on its own with WWL high and both bitlines high, which is no write margin.
    """
    bitline = np.asarray(bitline, dtype=float)
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if not (bitline.ndim == 1 and bitline.shape == q.shape == qb.shape):
        raise WriteTripError("bitline, Q and QB must be 1-D arrays of one length")
    if bitline.size < 2:
        raise WriteTripError("the sweep needs at least two points")
    if not (np.all(np.isfinite(bitline)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise WriteTripError("the sweep holds a value that is not finite")

    difference = q - qb
    if difference[0] <= 0:
        raise WriteTripError("the cell does not hold Q=1 at the start of the sweep")

    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        raise WriteTripError(
            "the cell never flips, Q stays above QB down to a bitline of {:.1f} mV".format(bitline.min() * 1e3)
        )

    after = below[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    trip = bitline[before] + share * (bitline[after] - bitline[before])

    if time is not None and vdd is not None:
        time = np.asarray(time, dtype=float)
        supply = float(np.asarray(vdd, dtype=float)[after])
        left = np.nonzero(bitline < supply - EARLY_V)[0]
        flip_time = time[before] + share * (time[after] - time[before])
        if left.size == 0 or flip_time < time[left[0]]:
            raise WriteTripError(
                "the cell flips at {:.3g} ns, before the sweep starts".format(flip_time * 1e9))
        if trip > supply - EARLY_V:
            raise WriteTripError(
                "the cell flips with the bitline at {:.1f} mV, within {:.0f} mV of VDD".format(
                    trip * 1e3, EARLY_V * 1e3))
    return trip


def worse_side(trips):
    """The lower of the flip voltages of the two sides, with its side's name."""
    if not trips:
        raise WriteTripError("no side was swept")
    side = min(trips, key=trips.get)
    return side, trips[side]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        paths = arguments
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder is None:
            print("write_trip: no sweep file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        paths = [os.path.join(folder, name) for name in SWEEP_FILES]

    trips = {}
    try:
        for path in paths:
            time, vdd, bitline, falling, rising = read_sweep(path)
            side = os.path.splitext(os.path.basename(path))[0].replace("write_sweep_", "")
            trips[side] = write_trip_voltage(bitline, falling, rising, time, vdd)
        side, trip = worse_side(trips)
    except WriteTripError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1

    for name, value in trips.items():
        print(f"write_margin_{name}_mv = {value * 1e3:.2f}")
    print(f"write_margin_mv = {trip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
