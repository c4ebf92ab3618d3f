import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = "rtl/hohvik_bist.sv"
MODEL = "model/hohvik.sv"

SIMULATIONS = [
    # (top module, sources, figure)
    ("bist_bench", ["tests/bist/bist_bench.sv", "tests/bist/bist_case.sv", SEQUENCER, MODEL],
     "failures"),
    ("bist_reset", ["tests/bist/bist_reset.sv", SEQUENCER], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def run(command, log):
    """Run a tool, keep its output in log and return it; a failed or missing tool raises."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} (see {log})")
    return text


def figure(text, name):
    """The one value printed as 'name = N' by a simulation."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def simulate(top, sources, name, directory):
    image = directory / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top] + sources,
        directory / f"{top}_compile.log")
    text = run(["vvp", "-n", str(image)], directory / f"{top}.log")
    if re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise BenchError(f"{top} stopped with an error (see {directory / f'{top}.log'})")
    value = figure(text, name)
    for line in text.splitlines():
        if not line.startswith(f"{name} = ") and "$finish" not in line:
            print(f"{top}: {line}")
    return value


def main(argv=None):
    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    directory.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, sources, name in SIMULATIONS:
            figures[name] = simulate(top, sources, name, directory)
    except BenchError as error:
        print(f"bist_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
