"""Sets the model's parameters from block testbenches and compares its read access with the transistors.

Runs as a signoff command bench, once for each corner, in $SIGNOFF_DIR.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from hohvik import macro_check, snm, write_trip

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARAMETER_FILE = "hohvik_parameters.svh"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"\berror\b|timestep too small|\bfailed\b|interrupted", re.IGNORECASE)
LOCKED_VDD = 0.9  # the hold SNM and write margin rows are taken at 0.9 V
SAMPLE_BEFORE_NS = macro_check.SAMPLE_BEFORE_NS

# Instances of each leaf group in the macro, checkerboard stored
STANDBY_COUNTS = {"control_na": 1, "row_on_na": 1, "row_off_na": 15, "column_na": 16,
                  "cell0_na": 128, "cell1_na": 128}


class BenchError(Exception):
    """A simulation or a measurement that did not give its figure."""


# DECKS

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUBCKT_BLOCK = re.compile(r"^\s*\.subckt\s.*?^\s*\.ends\b[^\n]*", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def missing_subcircuits(cell_file, netlist):
    """The subcircuits of a cell file that the netlist does not define, such as the bit cell's
    storage half once the bit cell comes from its extraction."""
    try:
        cells = pathlib.Path(cell_file).read_text()
        defined = {name.lower() for name in SUBCKT.findall(pathlib.Path(netlist).read_text())}
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}") from None
    return [block for block in SUBCKT_BLOCK.findall(cells)
            if SUBCKT.match(block).group(1).lower() not in defined]


def compose(deck, header, netlist, pdk_root, overrides=None, control_lines=None, save_extra=None):
    """The text of a testbench with the corner's header, the cells and the kit's standard cells.

    The cells come from the netlist, so of a deck's own includes of cells/ only the subcircuits
    that the netlist lacks are kept. Parameter overrides go ahead of the control block, since the
    last definition wins.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("the deck has no title line")
    body = [lines[0],
            f".include {header}",
            f".include {netlist}",
            f".include {pathlib.Path(pdk_root) / STDCELLS}"]
    seen_control = False
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".include"):
            if "/cells/" in line:
                cell_file = line.split(None, 1)[1].strip().replace("$ROOT", str(ROOT))
                body += missing_subcircuits(cell_file, netlist)
                continue
            target = line.split(None, 1)[1].strip()
            if not target.startswith(("/", "$")):
                line = f".include {(ROOT / 'benches' / target).resolve()}"
        if stripped == ".control":
            seen_control = True
            body += [f".param {name}={value}" for name, value in (overrides or {}).items()]
        if stripped.startswith(".endc") and control_lines:
            body += control_lines
        if save_extra and stripped.startswith("save "):
            line = f"{line} {save_extra}"
        body.append(line.replace("$ROOT", str(ROOT)))
    if not seen_control:
        raise BenchError("the deck has no .control block")
    return "\n".join(body) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def check_log(text, needed):
    """The figures of one ngspice log, after checking that nothing failed."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    figures = parse_figures(text)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    for name in needed:
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is not finite")
    return figures


def simulate(name, text, folder, needed):
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {deck.name}")
    try:
        return check_log(log, needed)
    except BenchError as error:
        raise BenchError(f"{deck.name}: {error}") from None


# TRANSISTOR READ ACCESS

def read_access(waves, vdd):
    """Worst read access of a column run and its ACK delays, measured as the macro check does.

    Operations start on each rising WE, on each rising RE while WE is low, and on each A0
    edge while RE is high and WE is low. A read's access runs from its start to the last
    crossing of half VDD by Q before the next start, and only reads that move Q count. Returns
    the access of every read that moved Q, and the longest delay from a read start and from a
    write start to the ACK toggle.
    """
    for name in ("time", "a0", "re", "we", "q", "ack"):
        if name not in waves:
            raise BenchError(f"the column waveform has no {name}")
    time = waves["time"]
    half = vdd / 2
    starts = [(t, "write") for t, direction in macro_check.crossings(time, waves["we"], half) if direction > 0]
    starts += [(t, "read") for t, direction in macro_check.crossings(time, waves["re"], half)
               if direction > 0 and macro_check.value_at(time, waves["we"], t) < half]
    starts += [(t, "read") for t, _ in macro_check.crossings(time, waves["a0"], half)
               if macro_check.value_at(time, waves["re"], t) > half
               and macro_check.value_at(time, waves["we"], t) < half]
    starts.sort()
    if not starts:
        raise BenchError("no operation found on the column's pins")

    toggles = macro_check.toggles(time, waves["ack"], macro_check.ACK_LOW * vdd, macro_check.ACK_HIGH * vdd)
    if None in toggles:
        raise BenchError("an ACK toggle has no sample on either side of half VDD")
    access = []
    ack = {"read": [], "write": []}
    for index, (start, kind) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else float(time[-1])
        own = [t for t in toggles if start <= t < end]
        if len(own) != 1:
            raise BenchError(f"ACK toggled {len(own)} times in the {kind} at {start * 1e9:.2f} ns")
        ack[kind].append(own[0] - start)
        if kind == "read":
            sample = end - SAMPLE_BEFORE_NS * 1e-9
            before = macro_check.value_at(time, waves["q"], start) > half
            after = macro_check.value_at(time, waves["q"], sample) > half
            if before != after:
                moved = [t for t, _ in macro_check.crossings(time, waves["q"], half) if start <= t <= sample]
                access.append(moved[-1] - start)
    if not ack["read"] or not ack["write"]:
        raise BenchError("the column run needs a read and a write")
    return access, max(ack["read"]), max(ack["write"])


def bitline_at(waves, at):
    time = waves["time"]
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"no bitline sample at {at * 1e9:.2f} ns")
    return float(np.interp(at, time, waves["rbl"]))


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError("the transistors' access time is not positive")
    return abs(model - transistors) / transistors * 100


def standby_ua(currents):
    return sum(currents[name] * count for name, count in STANDBY_COUNTS.items()) * 1e-3


# MODEL

PARAMETERS = ["T_DETECT_NS", "T_PULSE_NS", "T_WORDLINE_NS", "T_REPLICA_NS", "T_REPLICA_TMARGIN_NS",
              "T_LATCH_NS", "T_OUTPUT_NS", "T_READ_ACK_NS", "T_WRITE_ACK_NS", "MARGIN_LOW_MV",
              "MARGIN_LOW_TMARGIN_MV", "MARGIN_HIGH_MV", "HOLD_SNM_MV", "WRITE_MARGIN_MV", "STANDBY_UA"]


def parameter_file(values, corner, vdd, temp):
    lines = [f"// Generated by hohvik/model_bench.py from the block testbenches at corner {corner} "
             f"({vdd} V, {temp} C), nominal devices, schematic with the extracted replica."]
    for name in PARAMETERS:
        lines.append(f"localparam real {name} = {values[name]:.4f};")
    return "\n".join(lines) + "\n"


def run_model(folder):
    binary = folder / "hohvik_model_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
         str(ROOT / "model/hohvik_model_tb.sv"), str(ROOT / "model/hohvik.sv")],
        capture_output=True, text=True)
    (folder / "model_icarus.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    simulation = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    with open(folder / "model_icarus.log", "a") as log:
        log.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or "FATAL" in simulation.stdout + simulation.stderr:
        raise BenchError(f"the model testbench failed: {(simulation.stdout + simulation.stderr).strip()}")
    figures = parse_figures(simulation.stdout)
    for name in ("access_ns", "access_tmargin_ns"):
        if name not in figures:
            raise BenchError(f"the model testbench printed no {name}")
    return figures


# BENCH

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def deck(name):
    return (ROOT / "benches" / name).read_text()


def run():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    setting = (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["PDK_ROOT"])

    # DETECTOR
    detect = simulate("detect", compose(deck("model_detect.sp"), *setting), folder,
                      ["detect_ns", "pulse_ns", "detect_write_ns", "pulse_write_ns",
                       "detect_address_ns", "pulse_address_ns"])

    # WORDLINE ENABLE, REPLICA, LATCH ENABLE AND OUTPUT
    # The ATD pulses of this testbench are as wide as the detector's.
    widths = {"pulse": f"{detect['pulse_ns']:.4f}n", "pulse_write": f"{detect['pulse_write_ns']:.4f}n",
              "detect_write": f"{detect['detect_write_ns']:.4f}n"}
    path = simulate("path", compose(deck("model_path.sp"), *setting, overrides=widths), folder,
                    ["wordline_ns", "read_wordline_ns", "replica_ns", "replica_tmargin_ns", "latch_ns",
                     "output_rise_ns", "output_fall_ns", "read_ack_after_pulse_ns",
                     "write_wordline_ns", "write_ack_after_pulse_ns"])

    # COLUMN: READ MARGINS AND THE TRANSISTORS' READ ACCESS
    waves_lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                   "wrdata model_column_waves.txt v(a0) v(re) v(we) v(q) v(ack) v(rbl)"]
    column = simulate("column", compose(deck("column.sp"), *setting, control_lines=waves_lines,
                                        save_extra="v(re) v(we)"), folder,
                      ["low_margin_mv", "high_margin_mv", "trip_mv", "tsen_low", "latch_errors"])
    if column["latch_errors"] != 0:
        raise BenchError(f"the column latched {column['latch_errors']:.0f} wrong words")
    try:
        waves = macro_check.read_waves(folder / "model_column_waves.txt")
    except macro_check.CheckError as error:
        raise BenchError(str(error)) from None
    access, read_ack, write_ack = read_access(waves, vdd)
    if len(access) < 2:
        raise BenchError(f"{len(access)} column reads moved Q, the testbench makes two that must")
    schematic_access = max(access) * 1e9

    # With TMARGIN high only the replica is faster, so the data bitline is read that much earlier.
    earlier = (path["replica_ns"] - path["replica_tmargin_ns"]) * 1e-9
    margin_low_tmargin = column["trip_mv"] - 1e3 * bitline_at(waves, column["tsen_low"] - earlier)

    # BITCELL MARGINS
    at_row_supply = {"vdd": LOCKED_VDD}
    simulate("snm", compose(deck("snm.sp"), *setting, overrides=at_row_supply), folder, [])
    simulate("write", compose(deck("write.sp"), *setting, overrides=at_row_supply), folder, [])
    try:
        sweep, out_a, out_b = snm.read_curves(folder / snm.CURVE_FILE)
        hold_snm = snm.butterfly_snm(sweep, out_a, sweep, out_b) * 1e3
        trips = {}
        for name in write_trip.SWEEP_FILES:
            time, supply, bitline, falling, rising = write_trip.read_sweep(folder / name)
            trips[name] = write_trip.write_trip_voltage(bitline, falling, rising, time, supply)
        write_margin = write_trip.worse_side(trips)[1] * 1e3
    except (snm.SnmError, write_trip.WriteTripError) as error:
        raise BenchError(str(error)) from None

    # STANDBY
    currents = simulate("standby", compose(deck("model_standby.sp"), *setting), folder,
                        list(STANDBY_COUNTS) + ["cell0_q", "cell1_q", "rwen_idle", "por_idle"])
    if not (currents["cell0_q"] < 0.1 * vdd and currents["cell1_q"] > 0.9 * vdd):
        raise BenchError("the standby testbench's cells lost their state")
    if currents["rwen_idle"] > 0.1 * vdd or currents["por_idle"] > 0.1 * vdd:
        raise BenchError("the standby testbench's control did not come up idle")

    # PARAMETERS
    values = {
        "T_DETECT_NS": detect["detect_ns"],
        "T_PULSE_NS": detect["pulse_ns"],
        "T_WORDLINE_NS": path["wordline_ns"],
        "T_REPLICA_NS": path["replica_ns"],
        "T_REPLICA_TMARGIN_NS": path["replica_tmargin_ns"],
        "T_LATCH_NS": path["latch_ns"],
        "T_OUTPUT_NS": max(path["output_rise_ns"], path["output_fall_ns"]),
        "T_READ_ACK_NS": detect["detect_ns"] + detect["pulse_ns"] + path["read_ack_after_pulse_ns"],
        "T_WRITE_ACK_NS": detect["detect_write_ns"] + detect["pulse_write_ns"] + path["write_ack_after_pulse_ns"],
        "MARGIN_LOW_MV": column["low_margin_mv"],
        "MARGIN_LOW_TMARGIN_MV": margin_low_tmargin,
        "MARGIN_HIGH_MV": column["high_margin_mv"],
        "HOLD_SNM_MV": hold_snm,
        "WRITE_MARGIN_MV": write_margin,
        "STANDBY_UA": standby_ua(currents),
    }
    (folder / PARAMETER_FILE).write_text(
        parameter_file(values, env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]))

    model = run_model(folder)
    error = error_pct(model["access_ns"], schematic_access)

    # FIGURES
    schematic = "schematic, block testbench, nominal"
    print(f"access_error_pct = {error:.3f}  # model against schematic")
    print(f"access_ns = {model['access_ns']:.4f}  # model, Icarus, start edge to Q")
    print(f"access_tmargin_ns = {model['access_tmargin_ns']:.4f}  # model, Icarus, TMARGIN high")
    print(f"schematic_access_ns = {schematic_access:.4f}  # schematic, column testbench, start edge to Q")
    print(f"schematic_read_ack_ns = {read_ack * 1e9:.4f}  # schematic, column testbench")
    print(f"schematic_write_ack_ns = {write_ack * 1e9:.4f}  # schematic, column testbench")
    for name in PARAMETERS:
        source = schematic
        if name in ("MARGIN_LOW_MV", "MARGIN_HIGH_MV", "MARGIN_LOW_TMARGIN_MV"):
            source = "schematic, column testbench, nominal"
        elif name in ("HOLD_SNM_MV", "WRITE_MARGIN_MV"):
            source = f"schematic, bitcell testbench at {LOCKED_VDD} V, nominal"
        print(f"{name.lower()} = {values[name]:.4f}  # {source}")
    print(f"detect_address_ns = {detect['detect_address_ns']:.4f}  # {schematic}, read started by A0")
    print(f"pulse_address_ns = {detect['pulse_address_ns']:.4f}  # {schematic}, read started by A0")
    print(f"read_wordline_ns = {path['read_wordline_ns']:.4f}  # {schematic}, pulse end to RWL")
    print(f"write_wordline_ns = {path['write_wordline_ns']:.4f}  # {schematic}, pulse end to WWL")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# simulations took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds")


def main():
    try:
        run()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
