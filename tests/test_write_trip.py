from pathlib import Path

import numpy as np
import pytest

from hohvik import write_trip

CASES = Path(__file__).parent / "cases"
VDD = 0.9


def sweep(flip=0.237, points=1801, width=0.002):
    """WBL falling from VDD to 0, with the cell flipping where WBL = flip."""
    bitline = np.linspace(VDD, 0.0, points)
    q = VDD / 2 + VDD / 2 * np.tanh((bitline - flip) / width)
    return bitline, q, VDD - q


# KNOWN FLIP

def test_known_flip():
    assert write_trip.write_trip_voltage(*sweep(0.237)) == pytest.approx(0.237, abs=2e-3)


def test_known_flip_high():
    # Far from VDD / 2, so VDD minus the flip or a factor of 2 cannot pass.
    value = write_trip.write_trip_voltage(*sweep(0.720))
    assert value == pytest.approx(0.720, abs=2e-3)


def test_coarse_steps_interpolated():
    bitline = np.array([0.9, 0.6, 0.3, 0.0])
    q = np.array([0.9, 0.8, -0.1, 0.0])
    qb = np.array([0.0, 0.1, 0.8, 0.9])
    # Q - QB goes from 0.7 to -0.9, so the crossing is 7/16 of the way to 0.3 V.
    assert write_trip.write_trip_voltage(bitline, q, qb) == pytest.approx(0.6 - 0.3 * 7 / 16, abs=1e-9)


def test_first_flip_taken():
    bitline, q, qb = sweep(0.400)
    q[-50:] = VDD
    qb[-50:] = 0.0
    assert write_trip.write_trip_voltage(bitline, q, qb) == pytest.approx(0.400, abs=2e-3)


# NO FLIP

def test_never_flips():
    bitline = np.linspace(VDD, 0.0, 901)
    with pytest.raises(write_trip.WriteTripError, match="never flips"):
        write_trip.write_trip_voltage(bitline, np.full(901, 0.85), np.full(901, 0.05))


def test_starts_at_zero():
    bitline, q, qb = sweep(0.237)
    with pytest.raises(write_trip.WriteTripError, match="does not hold Q=1"):
        write_trip.write_trip_voltage(bitline, qb, q)


def test_mismatched_lengths():
    bitline, q, qb = sweep(0.237)
    with pytest.raises(write_trip.WriteTripError, match="one length"):
        write_trip.write_trip_voltage(bitline, q[:-1], qb)


# FLIP BEFORE THE SWEEP

def held_then_swept(flip_time, points=2001):
    """5 ns at VDD with WWL high, then WBL falling at 1 mV/ns, and a flip at flip_time."""
    time = np.linspace(0.0, 905e-9, points)
    bitline = np.where(time < 5e-9, VDD, VDD - (time - 5e-9) * 1e6)
    q = VDD / 2 + VDD / 2 * np.tanh((flip_time - time) / 0.2e-9)
    return time, bitline, q, VDD - q, np.full_like(time, VDD)


def test_flip_before_sweep_rejected():
    # The cell flips at 2.5 ns with both bitlines at VDD, which read as 900 mV before.
    time, bitline, q, qb, vdd = held_then_swept(2.5e-9)
    assert write_trip.write_trip_voltage(bitline, q, qb) == pytest.approx(0.9, abs=1e-3)
    with pytest.raises(write_trip.WriteTripError, match="before the sweep starts"):
        write_trip.write_trip_voltage(bitline, q, qb, time, vdd)


def test_flip_near_vdd_rejected():
    # A dip at 1 ns starts the sweep early, then the cell flips 5 mV below VDD.
    time, bitline, q, qb, vdd = held_then_swept(10e-9)
    bitline[(time > 1e-9) & (time < 2e-9)] = VDD - 0.05
    with pytest.raises(write_trip.WriteTripError, match="within 10 mV of VDD"):
        write_trip.write_trip_voltage(bitline, q, qb, time, vdd)


def test_flip_in_sweep_accepted():
    time, bitline, q, qb, vdd = held_then_swept(5e-9 + 663e-9)
    assert write_trip.write_trip_voltage(bitline, q, qb, time, vdd) == pytest.approx(0.237, abs=2e-3)


# WORSE SIDE

@pytest.mark.parametrize("wbl, wblb", [(0.2075, 0.2087), (0.2087, 0.2075)])
def test_worse_side_in_both_orders(wbl, wblb):
    side, trip = write_trip.worse_side({"wbl": wbl, "wblb": wblb})
    assert trip == pytest.approx(0.2075)
    assert side == ("wbl" if wbl < wblb else "wblb")


def test_no_side_fails():
    with pytest.raises(write_trip.WriteTripError):
        write_trip.worse_side({})


# FILES

def write_sweep(path, flip):
    """A record as benches/write.sp writes it: time, VDD, bitline, falling node, other node."""
    time, bitline, q, qb, vdd = held_then_swept(5e-9 + (VDD - flip) * 1e-6)
    lines = [" time v(vdd) v(wbl) v(xcell.q) v(xcell.qb)"]
    lines += [f"{t:.6e} {s:.6e} {b:.6e} {x:.6e} {y:.6e}" for t, s, b, x, y in zip(time, vdd, bitline, q, qb)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("wbl, wblb", [(0.237, 0.301), (0.301, 0.237)])
def test_main_prints_worse_side(tmp_path, monkeypatch, capsys, wbl, wblb):
    write_sweep(tmp_path / "write_sweep_wbl.txt", wbl)
    write_sweep(tmp_path / "write_sweep_wblb.txt", wblb)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_trip.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["write_margin_mv"]) == pytest.approx(237.0, abs=2.0)
    assert float(figures["write_margin_wbl_mv"]) == pytest.approx(wbl * 1e3, abs=2.0)
    assert float(figures["write_margin_wblb_mv"]) == pytest.approx(wblb * 1e3, abs=2.0)


def test_one_side_missing_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "write_sweep_wbl.txt", 0.237)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_trip.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_early_flip_file_fails(tmp_path, capsys):
    path = tmp_path / "write_sweep_wbl.txt"
    write_sweep(path, VDD)
    assert write_trip.main([str(path)]) == 1
    assert "before the sweep starts" in capsys.readouterr().err


def test_never_flips_file_fails(tmp_path, capsys):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{i}e-9 0.9 {0.9 - 0.001 * i} 0.85 0.05\n" for i in range(901)))
    assert write_trip.main([str(path)]) == 1
    assert "never flips" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert write_trip.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert write_trip.main([f"{CASES}/write_garbled.txt"]) == 1
    assert "write_garbled.txt:4" in capsys.readouterr().err


def test_four_columns_fail(tmp_path):
    path = tmp_path / "four.txt"
    path.write_text("".join(f"{i}e-9 0.9 0.9 0.85\n" for i in range(20)))
    with pytest.raises(write_trip.WriteTripError, match="expected 5 finite values"):
        write_trip.read_sweep(path)


def test_no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert write_trip.main([]) == 2
