import math
import sys

import numpy as np

from hohvik.wavefile import input_path, read_table

CURVE_FILE = "snm_curves.txt"
MIN_LOBE = 1e-3  # volts, a thinner lobe is taken as the curves touching


class SnmError(ValueError):
    pass


def read_curves(path):
    """Read the swept input and both outputs written by benches/snm.sp."""
    data = read_table(path, 3, SnmError)
    return data[:, 0], data[:, 1], data[:, 2]


def _rotated(inputs, outputs, name, input_is_x):
    """Return the curve in coordinates turned by 45 degrees, ordered along u."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or inputs.size < 2:
        raise SnmError(f"curve {name}: needs two matching 1-D arrays of at least two points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SnmError(f"curve {name}: holds a value that is not finite")

    order = np.argsort(inputs, kind="stable")
    inputs = inputs[order]
    outputs = outputs[order]
    x, y = (inputs, outputs) if input_is_x else (outputs, inputs)
    u = (y - x) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)

    # An inverting curve meets every 45 degree line once, so u is monotonic
    # along the sweep. A rise steeper than 1 V/V would fold it back.
    if input_is_x:
        u = u[::-1]
        v = v[::-1]
    if np.any(np.diff(u) <= 0):
        raise SnmError(f"curve {name}: folds back on itself, not an inverting transfer curve")
    return u, v


def lobe_sides(input_a, output_a, input_b, output_b):
    """Return the side of the largest square in each lobe (volts), Q low first.

    In the (Q, QB) plane curve A is (output_a, input_a) and curve B is
    (input_b, output_b).
    """
    u_a, v_a = _rotated(input_a, output_a, "A", input_is_x=False)
    u_b, v_b = _rotated(input_b, output_b, "B", input_is_x=True)

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not low < high:
        raise SnmError("the two transfer curves do not overlap")

    # A square's opposite corners lie on the two curves along one 45 degree
    # line, so its side is the gap along that line over the root of 2. The
    # curves are piecewise linear, so the widest gap is on a breakpoint.
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = (np.interp(grid, u_b, v_b) - np.interp(grid, u_a, v_a)) / math.sqrt(2)
    return max(gap.max(), 0.0), max((-gap).max(), 0.0)


def butterfly_snm(input_a, output_a, input_b, output_b, min_lobe=MIN_LOBE):
    """Return the static noise margin (volts), the side of the square in the smaller lobe.

    The turned coordinates follow Ultra-Low Voltage SRAM in 130nm CMOS
    Process, Appendix C. That thesis quotes the square's diagonal, and the
    side is returned here.
    """
    sides = lobe_sides(input_a, output_a, input_b, output_b)
    if min(sides) <= min_lobe:
        raise SnmError(
            "butterfly has one lobe (sides {:.1f} mV and {:.1f} mV), the pair is monostable".format(
                sides[0] * 1e3, sides[1] * 1e3
            )
        )
    return min(sides)


def main(argv=None):
    path = input_path(sys.argv[1:] if argv is None else argv, CURVE_FILE)
    if path is None:
        print("snm: no curve file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        sweep, out_a, out_b = read_curves(path)
        snm = butterfly_snm(sweep, out_a, sweep, out_b)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
