import os
import pathlib
import re
import subprocess
import sys
import tempfile

from benches import runtimes

ROOT = pathlib.Path(__file__).resolve().parent.parent

# TESTBENCHES
# The RTL is compiled last so that it takes the benches' timescale.
KINDS = {
    "bench": ("failures", ["benches/selftest_tb/memory_model.sv", "benches/selftest_tb/selftest_tb.sv",
                           "rtl/sram_selftest.sv"]),
    "reset": ("unknown_outputs", ["benches/selftest_tb/reset_tb.sv", "rtl/sram_selftest.sv"]),
}
DETAIL = ("FAIL ", "UNKNOWN ")


class SelftestError(Exception):
    pass


def parse(log, name):
    """The figure printed as 'NAME = N' exactly once, and the lines that name each failed check."""
    lines = [line.strip() for line in log.splitlines()]
    candidates = [line for line in lines if re.match(rf"{re.escape(name)}\b", line)]
    if not candidates:
        raise SelftestError(f"no '{name} = N' line in the simulation output")
    if len(candidates) > 1:
        raise SelftestError(f"'{name}' printed {len(candidates)} times, expected once")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", candidates[0])
    if not match:
        raise SelftestError(f"garbled figure line: {candidates[0]!r}")
    return int(match.group(1)), [line for line in lines if line.startswith(DETAIL)]


def simulate(kind, folder, sources=None):
    name, default_sources = KINDS[kind]
    sources = [str(ROOT / source) for source in default_sources] if sources is None else sources
    folder = pathlib.Path(folder)
    image = folder / f"selftest_{kind}.vvp"
    log = folder / f"selftest_{kind}.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SelftestError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr.strip()}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(log.read_text() + simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SelftestError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr.strip()}")
    return name, *parse(simulated.stdout, name)


def main(argv):
    if len(argv) != 1 or argv[0] not in KINDS:
        raise SelftestError(f"usage: python3 -m benches.selftest {{{'|'.join(KINDS)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        name, value, details = simulate(argv[0], folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            name, value, details = simulate(argv[0], scratch)
    for line in details:
        print(line)
    print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SelftestError, OSError) as error:
        sys.exit(f"selftest: {error}")
    finally:
        print(runtimes.cpu_line())
