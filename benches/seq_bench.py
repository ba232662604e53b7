"""Self-checking testbench and reset test of the sequencer, on the RTL and on the gate netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
BENCH = ROOT / "tests/seq/seq_tb.sv"
RESET = ROOT / "tests/seq/seq_reset.sv"
NETLISTS = {"rtl": ROOT / "rtl/dsm_seq.sv", "gate": ROOT / "build/dsm_seq.v"}
CASES = ["count_clk_high", "count_clk_low", "count_window", "bitstream", "pda_follows_pd", "pd_mid_count",
         "parked_high", "clock_gate"]
STARTS = {"clk low": [], "clk high": ["+clk_high"]}
TIMEOUT = 300

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")
FAIL = re.compile(r"FAIL (\w+) at [\d.]+ ns: .+")
CASE = re.compile(r"case (\w+) failures (\d+)")
TOTAL = re.compile(r"cases (\d+) failures (\d+)")
UNKNOWN = re.compile(r"UNKNOWN at [\d.]+ ns \((change|step)\): .+")
UNKNOWN_TOTAL = re.compile(r"unknown outputs (\d+)")


class BenchError(RuntimeError):
    """A run that did not compile, crashed, stopped early or printed something unexpected."""


def simulate(folder, label, top, sources, plusargs=()):
    image = folder / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(path) for path in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{label}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{label}: iverilog exited with {compiled.returncode}, see {label}.compile.log")

    run = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True,
                         timeout=TIMEOUT)
    (folder / f"{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {run.returncode}, see {label}.log")
    if run.stderr.strip():
        raise BenchError(f"{label}: vvp wrote to stderr: {run.stderr.strip().splitlines()[0]}")
    return run.stdout.splitlines()


def body(label, lines, marker):
    """The lines before the end marker, which must be followed by nothing but Icarus's $finish note."""
    lines = [line.strip() for line in lines if line.strip()]
    if marker not in lines:
        raise BenchError(f"{label}: the run ended without '{marker}'")
    end = lines.index(marker)
    for line in lines[end + 1:]:
        if not FINISH.fullmatch(line):
            raise BenchError(f"{label}: unexpected line after the end marker: {line!r}")
    return lines[:end]


def read_bench(label, lines):
    """Failures of each case, checked against the failure lines and the bench's own total."""
    printed = {}
    counted = {}
    total = None
    for line in body(label, lines, "end of seq_tb"):
        if match := FAIL.fullmatch(line):
            printed[match[1]] = printed.get(match[1], 0) + 1
            print(f"{label}: {line}")
        elif match := CASE.fullmatch(line):
            if match[1] in counted:
                raise BenchError(f"{label}: case {match[1]} reported twice")
            counted[match[1]] = int(match[2])
        elif match := TOTAL.fullmatch(line):
            total = (int(match[1]), int(match[2]))
        else:
            raise BenchError(f"{label}: unparsed line {line!r}")

    if list(counted) != CASES:
        raise BenchError(f"{label}: cases run {list(counted)}, expected {CASES}")
    for name, count in counted.items():
        if printed.get(name, 0) != count:
            raise BenchError(f"{label}: case {name} counts {count} failures but printed {printed.get(name, 0)}")
    if set(printed) - set(counted):
        raise BenchError(f"{label}: failures printed under unknown cases {sorted(set(printed) - set(counted))}")
    if total != (len(CASES), sum(counted.values())):
        raise BenchError(f"{label}: bench total {total} does not match its cases")
    return counted


def read_reset(label, lines):
    total = None
    for line in body(label, lines, "end of seq_reset"):
        if UNKNOWN.fullmatch(line):
            print(f"{label}: {line}")
        elif match := UNKNOWN_TOTAL.fullmatch(line):
            if total is not None:
                raise BenchError(f"{label}: total reported twice")
            total = int(match[1])
        else:
            raise BenchError(f"{label}: unparsed line {line!r}")
    if total is None:
        raise BenchError(f"{label}: no total of unknown outputs")
    return total


def main():
    if not NETLISTS["gate"].is_file():
        raise BenchError("build/dsm_seq.v is missing: run make build")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_bench")
    folder.mkdir(parents=True, exist_ok=True)
    models = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
    for path in [BENCH, RESET] + models:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    failures = 0
    for netlist, source in NETLISTS.items():
        label = f"seq_tb_{netlist}"
        counted = read_bench(label, simulate(folder, label, "seq_tb", [BENCH, source] + models))
        failures += sum(counted.values())
        print(f"{netlist} cases run: " + ", ".join(f"{name} {count}" for name, count in counted.items()))

    unknown = 0
    for netlist, source in NETLISTS.items():
        for start, plusargs in STARTS.items():
            label = f"seq_reset_{netlist}_{start.replace(' ', '_')}"
            count = read_reset(label, simulate(folder, label, "seq_reset", [RESET, source] + models, plusargs))
            unknown += count
            print(f"{netlist} reset test, {start}: {count} unknown outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        sys.exit(f"seq_bench: {error}")
