import math
from pathlib import Path

import numpy as np
import pytest

from hohvik import snm

CASES = Path(__file__).parent / "cases"
VDD = 0.9
EDGE = 0.05  # half-width of the synthetic inverters' linear transition


def inverter(inputs, trip, high=VDD):
    """Piecewise-linear inverter, high below trip - EDGE, 0 above trip + EDGE."""
    return np.interp(inputs, [trip - EDGE, trip + EDGE], [high, 0.0])


def butterfly(trip_a, trip_b, high_a=VDD, high_b=VDD, points=901):
    sweep = np.linspace(0.0, VDD, points)
    return sweep, inverter(sweep, trip_a, high_a), sweep, inverter(sweep, trip_b, high_b)


# SYMMETRIC PAIR

def test_symmetric_pair_square_side():
    # The largest square runs from the rail corner to where each curve leaves
    # its rail, so its side is 0.45 - 0.05 = 0.40 V in both lobes.
    sides = snm.lobe_sides(*butterfly(0.45, 0.45))
    assert sides == pytest.approx((0.40, 0.40), abs=1e-6)
    assert snm.butterfly_snm(*butterfly(0.45, 0.45)) == pytest.approx(0.40, abs=1e-6)


def test_side_not_diagonal():
    value = snm.butterfly_snm(*butterfly(0.45, 0.45))
    assert abs(value - 0.40 * math.sqrt(2)) > 0.1
    assert abs(value - 0.20) > 0.1


# UNEQUAL LOBES

def test_smaller_lobe_first():
    # Half B trips at 0.30 V. The Q-low square runs from (0, 0.50) to a corner
    # on the 9 V/V slope of curve B, 0.90 - 9 (s - 0.25) = 0.50 + s, so
    # s = 0.265 V. The Q-high square, from (0.35, 0) to the slope of curve A,
    # 0.90 - 9 (s - 0.40) = 0.35 + s, has s = 0.415 V.
    curves = butterfly(0.45, 0.30)
    assert snm.lobe_sides(*curves) == pytest.approx((0.265, 0.415), abs=1e-6)
    assert snm.butterfly_snm(*curves) == pytest.approx(0.265, abs=1e-6)


def test_smaller_lobe_second():
    # Half B tripping at 0.60 V is the last case turned by 180 degrees about
    # the centre, so the lobes swap.
    curves = butterfly(0.45, 0.60)
    assert snm.lobe_sides(*curves) == pytest.approx((0.415, 0.265), abs=1e-6)
    assert snm.butterfly_snm(*curves) == pytest.approx(0.265, abs=1e-6)


def test_halves_swapped():
    # Swapping the halves mirrors the butterfly about Q = QB, so the lobes swap.
    curves = butterfly(0.30, 0.45)
    assert snm.lobe_sides(*curves) == pytest.approx((0.415, 0.265), abs=1e-6)
    assert snm.butterfly_snm(*curves) == pytest.approx(0.265, abs=1e-6)


def test_unsorted_sweep():
    sweep_a, out_a, sweep_b, out_b = butterfly(0.45, 0.30)
    order = np.random.default_rng(7).permutation(sweep_a.size)
    value = snm.butterfly_snm(sweep_a[order], out_a[order], sweep_b, out_b)
    assert value == pytest.approx(0.265, abs=1e-6)


# ONE LOBE

def test_one_lobe_rejected_q_low():
    # Half A cannot pull Q above 0.3 V, so only the Q-low state exists.
    curves = butterfly(0.45, 0.45, high_a=0.3)
    assert snm.lobe_sides(*curves)[1] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(snm.SnmError, match="monostable"):
        snm.butterfly_snm(*curves)


def test_one_lobe_rejected_q_high():
    curves = butterfly(0.45, 0.45, high_b=0.3)
    assert snm.lobe_sides(*curves)[0] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(snm.SnmError, match="monostable"):
        snm.butterfly_snm(*curves)


def test_folded_curve_rejected():
    sweep = np.linspace(0.0, VDD, 101)
    rising = np.clip(2 * sweep, 0.0, VDD)
    with pytest.raises(snm.SnmError, match="folds back"):
        snm.butterfly_snm(sweep, rising, sweep, inverter(sweep, 0.45))


# SIMULATED CURVES

def test_simulated_curves():
    # Curves from benches/snm.sp at ff_hot, 0.9 V. A brute-force search on a
    # 0.5 mV grid found squares of 323.5 mV and 297.5 mV in the two lobes.
    sweep, out_a, out_b = snm.read_curves(f"{CASES}/snm_ff_hot_sample29.txt")
    sides = snm.lobe_sides(sweep, out_a, sweep, out_b)
    assert sides == pytest.approx((0.3235, 0.2975), abs=1e-3)
    assert snm.butterfly_snm(sweep, out_a, sweep, out_b) == pytest.approx(0.2975, abs=1e-3)


# FILES

def test_main_prints_margin(tmp_path, capsys):
    sweep, out_a, _, out_b = butterfly(0.45, 0.30)
    lines = [" v-sweep v(q) v(qb)"] + [f"{s:.6e} {a:.6e} {b:.6e}" for s, a, b in zip(sweep, out_a, out_b)]
    (tmp_path / snm.CURVE_FILE).write_text("\n".join(lines) + "\n")
    assert snm.main([str(tmp_path / snm.CURVE_FILE)]) == 0
    assert capsys.readouterr().out.strip() == "hold_snm_mv = 265.00"


def test_missing_file_fails(tmp_path, capsys):
    assert snm.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert snm.main([f"{CASES}/snm_garbled.txt"]) == 1
    assert "snm_garbled.txt:5" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(f"{0.01 * i} 0.9 0.9\n" for i in range(20)) + "0.2 0.9\n")
    with pytest.raises(snm.SnmError, match="expected 3 finite values"):
        snm.read_curves(path)


def test_monostable_file_fails(tmp_path, capsys):
    sweep, out_a, _, out_b = butterfly(0.45, 0.45, high_a=0.3)
    (tmp_path / "one_lobe.txt").write_text("".join(f"{s} {a} {b}\n" for s, a, b in zip(sweep, out_a, out_b)))
    assert snm.main([str(tmp_path / "one_lobe.txt")]) == 1
    assert "monostable" in capsys.readouterr().err


def test_no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) == 2
