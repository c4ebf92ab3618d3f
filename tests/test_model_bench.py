import numpy as np
import pytest

from hohvik import model_bench

VDD = 0.9
STEP = 1e-12


def edge(time, at, rising=True, width=100e-12):
    """A ramp through half VDD at `at`, which falls between two samples."""
    ramp = np.clip((time - at - STEP / 2) / width + 0.5, 0.0, 1.0) * VDD
    return ramp if rising else VDD - ramp


def column_waves(access=2.3e-9, ack=4.1e-9, write_ack=3.7e-9):
    """A write at 10 ns, a read by RE at 20 ns that moves Q up, and RE falling at 27 ns."""
    time = np.arange(0.0, 40e-9, STEP)
    we = edge(time, 10e-9) - edge(time, 16e-9)
    re = edge(time, 20e-9) - edge(time, 27e-9)
    q = edge(time, 20e-9 + access)
    ack_wave = edge(time, 10e-9 + write_ack) - edge(time, 20e-9 + ack)
    a0 = np.zeros_like(time)
    return {"time": time, "a0": a0, "re": re, "we": we, "q": q, "ack": ack_wave, "rbl": VDD - q}


# READ ACCESS

def test_known_access():
    access, read_ack, write_ack = model_bench.read_access(column_waves(), VDD)
    assert access == pytest.approx([2.3e-9], abs=1e-12)
    assert read_ack == pytest.approx(4.1e-9, abs=1e-12)
    assert write_ack == pytest.approx(3.7e-9, abs=1e-12)


def test_each_read_from_its_own_start():
    # A second read by RE at 30 ns moves Q down 1.7 ns later.
    waves = column_waves()
    time = waves["time"]
    waves["re"] = waves["re"] + edge(time, 30e-9) - edge(time, 37e-9)
    waves["q"] = waves["q"] - edge(time, 31.7e-9)
    waves["ack"] = waves["ack"] + edge(time, 34e-9)
    access = model_bench.read_access(waves, VDD)[0]
    assert access == pytest.approx([2.3e-9, 1.7e-9], abs=1e-12)


def test_read_started_by_the_address():
    # RE stays high to 37 ns and A0 rises at 30 ns, which moves Q down 2.9 ns later.
    waves = column_waves()
    time = waves["time"]
    waves["re"] = edge(time, 20e-9) - edge(time, 37e-9)
    waves["a0"] = edge(time, 30e-9)
    waves["q"] = waves["q"] - edge(time, 32.9e-9)
    waves["ack"] = waves["ack"] + edge(time, 34e-9)
    access = model_bench.read_access(waves, VDD)[0]
    assert access == pytest.approx([2.3e-9, 2.9e-9], abs=1e-12)


def test_address_change_with_re_low_starts_nothing():
    # A0 rises at 30 ns with RE low, so Q's fall at 32.9 ns still belongs to the read at 20 ns.
    waves = column_waves()
    time = waves["time"]
    waves["a0"] = edge(time, 30e-9)
    waves["q"] = waves["q"] - edge(time, 32.9e-9)
    access = model_bench.read_access(waves, VDD)[0]
    assert access == []


def test_missing_address_fails():
    waves = column_waves()
    del waves["a0"]
    with pytest.raises(model_bench.BenchError, match="no a0"):
        model_bench.read_access(waves, VDD)


def test_read_that_keeps_q_has_no_access():
    waves = column_waves()
    waves["q"] = np.zeros_like(waves["time"])
    assert model_bench.read_access(waves, VDD)[0] == []


def test_missing_q_fails():
    waves = column_waves()
    del waves["q"]
    with pytest.raises(model_bench.BenchError, match="no q"):
        model_bench.read_access(waves, VDD)


def test_missing_ack_toggle_fails():
    waves = column_waves()
    waves["ack"] = np.zeros_like(waves["time"])
    with pytest.raises(model_bench.BenchError, match="ACK toggled 0 times"):
        model_bench.read_access(waves, VDD)


def test_no_operation_fails():
    waves = column_waves()
    waves["re"] = np.zeros_like(waves["time"])
    waves["we"] = np.zeros_like(waves["time"])
    with pytest.raises(model_bench.BenchError, match="no operation"):
        model_bench.read_access(waves, VDD)


def test_bitline_outside_the_run_fails():
    with pytest.raises(model_bench.BenchError, match="no bitline sample"):
        model_bench.bitline_at(column_waves(), 50e-9)


# FIGURES

def test_error_pct():
    assert model_bench.error_pct(2.3, 2.0) == pytest.approx(15.0)
    assert model_bench.error_pct(1.7, 2.0) == pytest.approx(15.0)


def test_error_pct_needs_transistors():
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(2.0, 0.0)


def test_standby_weights():
    currents = {"control_na": 20.0, "row_on_na": 1.0, "row_off_na": 2.0, "column_na": 3.0,
                "cell0_na": 0.5, "cell1_na": 0.25}
    # 20 + 1 + 15 * 2 + 16 * 3 + 128 * 0.75 nA
    assert model_bench.standby_ua(currents) == pytest.approx(0.195)


# NGSPICE LOGS

def test_log_figures():
    text = "Doing analysis\nreplica_ns = 1.5763e+00\nlatch_errors = 0.000e+00\n"
    figures = model_bench.check_log(text, ["replica_ns", "latch_errors"])
    assert figures == {"replica_ns": 1.5763, "latch_errors": 0.0}


@pytest.mark.parametrize("line", ["Error: no such vector tq1", "doAnalyses: TRAN:  Timestep too small",
                                  "meas tran tq1 failed!", "Simulation interrupted due to error!"])
def test_log_failure(line):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log(f"replica_ns = 1.5\n{line}\n", ["replica_ns"])


def test_log_missing_figure():
    with pytest.raises(model_bench.BenchError, match="printed no latch_ns"):
        model_bench.check_log("replica_ns = 1.5\nlatch_ns = garbled\n", ["replica_ns", "latch_ns"])


# DECKS

DECK = """Title line
.include ../macro/hohvik_column.spice
.include $ROOT/cells/bitcell.spice
.param pulse=0.9n
.control
save v(q)
tran 1n 10n
.endc
.end
"""


def test_compose(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt bitcell WWL RWL WBL WBLB RBL VDD VSS\n.ends bitcell\n")
    text = model_bench.compose(DECK, "/h.spice", str(netlist), "/pdk", overrides={"pulse": "1.8n"},
                               control_lines=["wrdata w.txt v(q)"], save_extra="v(re)")
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /h.spice", f".include {netlist}"]
    assert f".include {model_bench.ROOT / 'macro/hohvik_column.spice'}" in lines
    assert not any("cells/bitcell" in line for line in lines)
    assert ".subckt bitcell_half IN OUT WWL BL VDD VSS" in lines
    assert not any(line.startswith(".subckt bitcell ") for line in lines)
    assert lines.index(".param pulse=1.8n") == lines.index(".control") - 1
    assert lines.index("wrdata w.txt v(q)") == lines.index(".endc") - 1
    assert "save v(q) v(re)" in lines


def test_compose_needs_readable_netlist(tmp_path):
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.compose(DECK, "/h.spice", str(tmp_path / "absent.spice"), "/pdk")


def test_compose_needs_control():
    with pytest.raises(model_bench.BenchError, match="no .control"):
        model_bench.compose("Title\n.end\n", "/h", "/n", "/pdk")


def test_parameter_file_lists_every_parameter():
    values = {name: index + 0.5 for index, name in enumerate(model_bench.PARAMETERS)}
    text = model_bench.parameter_file(values, "ss_cold", "0.9", "-40")
    assert text.startswith("// Generated by hohvik/model_bench.py")
    assert "ss_cold" in text.splitlines()[0]
    for name in model_bench.PARAMETERS:
        assert f"localparam real {name} = {values[name]:.4f};" in text
