import numpy as np
import pytest

from hohvik import macro_check

VDD = 1.2
STEP = 10e-12
EDGE = 50e-12


def digital(time, changes, initial=0):
    """A logic waveform with 50 ps linear edges at the given (time, level) changes."""
    wave = np.full_like(time, VDD * initial)
    level = initial
    for at, new in changes:
        ramp = np.clip((time - at) / EDGE, 0, 1)
        wave = wave + (new - level) * VDD * ramp
        level = new
    return wave


ACK_TIMES = (15e-9, 25e-9, 35e-9, 45e-9)


def synthetic(read_delays_ns, *, stored=None, wrong_bit=None, alias_row=None, ack_times=ACK_TIMES):
    """Two writes (words 0x5555 at 0, 0xAAAA at 1), then reads of 0 and 1.

    The operations start at 10.5, 20.5, 30.5 and 40.5 ns. read_delays_ns gives, for
    each read, the delay from its start edge to Q at 50%, and ACK toggles at ack_times.
    """
    stored = stored or {0: 0x5555, 1: 0xAAAA}
    time = np.arange(0, 80e-9, STEP)
    waves = {"time": time, "vdd_macro": np.full_like(time, VDD)}
    starts = {"write0": 10e-9, "write1": 20e-9, "read0": 30.5e-9, "read1": 40.5e-9}

    waves["we"] = digital(time, [(10.5e-9, 1), (15e-9, 0), (20.5e-9, 1), (25e-9, 0)])
    waves["re"] = digital(time, [(30.5e-9, 1), (50e-9, 0)])
    waves["a0"] = digital(time, [(20e-9, 1), (30e-9, 0), (40.5e-9, 1)])
    for bit in (1, 2, 3):
        waves[f"a{bit}"] = digital(time, [])

    for b in range(16):
        waves[f"d{b}"] = digital(time, [(10e-9, (0x5555 >> b) & 1), (20e-9, (0xAAAA >> b) & 1)])
        first = (stored[0] >> b) & 1
        second = (stored[1] >> b) & 1
        if wrong_bit == b:
            second ^= 1
        changes = [(30.5e-9 + read_delays_ns[0] * 1e-9 - EDGE / 2, first),
                   (40.5e-9 + read_delays_ns[1] * 1e-9 - EDGE / 2, second)]
        waves[f"q{b}"] = digital(time, changes, initial=1 - first)

    for row in range(16):
        waves[f"rwl{row}"] = digital(time, [])
        waves[f"wwl{row}"] = digital(time, [])
    waves["wwl0"] = digital(time, [(11.5e-9, 1), (13e-9, 0)])
    waves["wwl1"] = digital(time, [(21.5e-9, 1), (23e-9, 0)])
    waves["rwl0"] = digital(time, [(31.5e-9, 1), (33e-9, 0)])
    waves["rwl1"] = digital(time, [(41.5e-9, 1), (43e-9, 0)])
    if alias_row is not None:
        waves[f"rwl{alias_row}"] = digital(time, [(41.5e-9, 1), (43e-9, 0)])
    waves["ack"] = digital(time, [(at, (index + 1) % 2) for index, at in enumerate(ack_times)])
    return waves, starts


def test_clean_run_has_no_errors():
    waves, _ = synthetic([3.0, 4.0])
    figures = macro_check.check(waves)
    assert figures["writes"] == 2 and figures["reads"] == 2
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("delays", [[3.0, 4.0], [4.0, 3.0]])
def test_worst_access_in_both_orders(delays):
    waves, _ = synthetic(delays)
    figures = macro_check.check(waves)
    assert figures["read_access_ns"] == pytest.approx(4.0, abs=0.03)


def test_wrong_bit_is_counted():
    waves, _ = synthetic([3.0, 4.0], wrong_bit=7)
    figures = macro_check.check(waves)
    assert figures["data_errors"] == 1
    assert figures["bit_errors"] == 1


def test_second_raised_wordline_is_counted():
    # A decoder that ignores A1 raises row 3 with row 1, and the data alone would pass.
    waves, _ = synthetic([3.0, 4.0], alias_row=3)
    figures = macro_check.check(waves)
    assert figures["data_errors"] == 0
    assert figures["wordline_errors"] == 1
    assert figures["bit_errors"] == 1


# ACK

def test_ack_delay_is_reported():
    waves, _ = synthetic([3.0, 4.0], ack_times=(15e-9, 24e-9, 37e-9, 45e-9))
    figures = macro_check.check(waves)
    assert figures["ack_errors"] == 0
    # Both edges are 50 ps ramps, so 50% to 50% is 37 ns less 30.5 ns.
    assert figures["ack_ns"] == pytest.approx(6.5, abs=0.01)


def test_missing_ack_toggle_is_counted():
    waves, _ = synthetic([3.0, 4.0], ack_times=(15e-9, 35e-9, 45e-9))
    figures = macro_check.check(waves)
    assert figures["data_errors"] == 0
    assert figures["ack_errors"] == 1
    assert figures["bit_errors"] == 1


def test_double_ack_toggle_is_counted():
    waves, _ = synthetic([3.0, 4.0], ack_times=(15e-9, 25e-9, 27e-9, 29e-9, 35e-9, 45e-9))
    figures = macro_check.check(waves)
    assert figures["ack_errors"] == 1
    assert figures["bit_errors"] == 1


def test_ack_after_next_start_is_counted():
    # The second write's toggle comes at 31 ns, after the read started at 30.5 ns.
    waves, _ = synthetic([3.0, 4.0], ack_times=(15e-9, 31e-9, 35e-9, 45e-9))
    figures = macro_check.check(waves)
    assert figures["ack_errors"] == 2


def test_ack_after_we_falls_is_counted():
    # WE of the first write falls at 15 ns, and its toggle comes at 16 ns.
    waves, _ = synthetic([3.0, 4.0], ack_times=(16e-9, 25e-9, 35e-9, 45e-9))
    figures = macro_check.check(waves)
    assert figures["ack_errors"] == 1


def test_ack_runt_is_no_toggle():
    waves, _ = synthetic([3.0, 4.0], ack_times=(15e-9, 35e-9, 45e-9))
    time = waves["time"]
    runt = (time > 25e-9) & (time < 26e-9)
    waves["ack"][runt] = 0.55 * VDD
    assert macro_check.check(waves)["ack_errors"] == 1


def test_missing_ack_fails():
    waves, _ = synthetic([3.0, 4.0])
    del waves["ack"]
    with pytest.raises(macro_check.CheckError, match="no ack"):
        macro_check.check(waves)


# DEAD MACRO

def dead_macro():
    """The pins of the energy bench's first two accesses, with a macro that never responds."""
    waves, _ = synthetic([3.0, 4.0])
    time = waves["time"]
    for b in range(16):
        waves[f"q{b}"] = np.zeros_like(time)
    for row in range(16):
        waves[f"rwl{row}"] = np.zeros_like(time)
        waves[f"wwl{row}"] = np.zeros_like(time)
    waves["ack"] = np.zeros_like(time)
    return waves


def write_waves(folder, waves):
    names = list(waves)
    data = np.column_stack([waves[n] for n in names])
    header = " ".join(n if n == "time" else f"v(xdut.{n})" for n in names)
    np.savetxt(folder / "macro_waves.txt", data, header=header, comments="")


def test_dead_macro_is_counted():
    figures = macro_check.check(dead_macro())
    assert figures["ack_errors"] == 4
    assert figures["wordline_errors"] == 4
    assert figures["data_errors"] > 0


def test_dead_macro_fails_strict_check(tmp_path, monkeypatch):
    write_waves(tmp_path, dead_macro())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_check.main(["--writes", "2", "--reads", "2", "--strict"]) != 0


def test_live_macro_passes_strict_check(tmp_path, monkeypatch):
    write_waves(tmp_path, synthetic([3.0, 4.0])[0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_check.main(["--writes", "2", "--reads", "2", "--strict"]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_check.CheckError):
        macro_check.read_waves(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(re)\n0 0\n1e-9 nonsense\n2e-9 1.2\n")
    with pytest.raises(macro_check.CheckError):
        macro_check.read_waves(path)


def test_missing_column_fails():
    waves, _ = synthetic([3.0, 4.0])
    del waves["q5"]
    with pytest.raises(macro_check.CheckError):
        macro_check.check(waves)


def test_main_fails_on_wrong_operation_count(tmp_path, monkeypatch):
    write_waves(tmp_path, synthetic([3.0, 4.0])[0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_check.main(["--writes", "2", "--reads", "2"]) == 0
    assert macro_check.main(["--writes", "16", "--reads", "16"]) == 2
