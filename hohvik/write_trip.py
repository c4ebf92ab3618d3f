import sys

import numpy as np

from hohvik.wavefile import input_path, read_table

SWEEP_FILE = "write_sweep.txt"


class WriteTripError(ValueError):
    pass


def read_sweep(path):
    """Read time, WBL, Q and QB written by benches/write.sp."""
    data = read_table(path, 4, WriteTripError)
    return data[:, 1], data[:, 2], data[:, 3]


def write_trip_voltage(bitline, q, qb):
    """Return the bitline voltage (volts) at which Q first falls below QB.

    The arrays are samples in time order of a sweep that starts with Q=1.
    The crossing is interpolated linearly between the two samples around it.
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
    return bitline[before] + share * (bitline[after] - bitline[before])


def main(argv=None):
    path = input_path(sys.argv[1:] if argv is None else argv, SWEEP_FILE)
    if path is None:
        print("write_trip: no sweep file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        bitline, q, qb = read_sweep(path)
        trip = write_trip_voltage(bitline, q, qb)
    except WriteTripError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1

    print(f"write_margin_mv = {trip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
