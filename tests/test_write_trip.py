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


# FILES

def test_main_prints_margin(tmp_path, capsys):
    bitline, q, qb = sweep(0.237)
    time = np.arange(bitline.size) * 1e-9
    lines = [" time v(wbl) v(xcell.q) v(xcell.qb)"]
    lines += [f"{t:.6e} {b:.6e} {x:.6e} {y:.6e}" for t, b, x, y in zip(time, bitline, q, qb)]
    path = tmp_path / write_trip.SWEEP_FILE
    path.write_text("\n".join(lines) + "\n")
    assert write_trip.main([str(path)]) == 0
    out = capsys.readouterr().out.strip()
    assert out.startswith("write_margin_mv = ")
    assert float(out.split("=")[1]) == pytest.approx(237.0, abs=2.0)


def test_signoff_dir(tmp_path, monkeypatch, capsys):
    bitline, q, qb = sweep(0.150)
    path = tmp_path / write_trip.SWEEP_FILE
    path.write_text("".join(f"{i}e-9 {b} {x} {y}\n" for i, (b, x, y) in enumerate(zip(bitline, q, qb))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_trip.main([]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(150.0, abs=2.0)


def test_never_flips_file_fails(tmp_path, capsys):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{i}e-9 {0.9 - 0.001 * i} 0.85 0.05\n" for i in range(901)))
    assert write_trip.main([str(path)]) == 1
    assert "never flips" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert write_trip.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert write_trip.main([f"{CASES}/write_garbled.txt"]) == 1
    assert "write_garbled.txt:4" in capsys.readouterr().err


def test_three_columns_fail(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text("".join(f"{i}e-9 0.9 0.85\n" for i in range(20)))
    with pytest.raises(write_trip.WriteTripError, match="expected 4 finite values"):
        write_trip.read_sweep(path)


def test_no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert write_trip.main([]) == 2
