#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "dsm_seq" / "base"
RESULTS = WORK / "results" / STAGE
LOGS = WORK / "logs" / STAGE
LIBERTY = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow/run.py: {message}", file=sys.stderr)
    sys.exit(1)


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"missing or empty: {path.relative_to(ROOT)}")
    return path


def run_flow():
    # a stale tree would let make skip steps whose inputs it does not track (config.mk, the hooks)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    target = LOGS / "6_report.log"
    log = WORK / "flow.log"
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", str(target)]
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"flow failed with exit code {result.returncode}, log in {log.relative_to(ROOT)}")
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        require(RESULTS / name)


def route_violations():
    metrics = json.loads(require(LOGS / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"{key} not in 5_2_route.json")
    count = int(metrics[key])

    # the router's own last count in its log must agree
    counts = re.findall(r"Number of violations = (\d+)", require(LOGS / "5_2_route.log").read_text())
    if not counts:
        fail("no violation count in 5_2_route.log")
    if int(counts[-1]) != count:
        fail(f"route violations disagree: metric {count}, log {counts[-1]}")
    return count


def time_corner(corner, liberty):
    require(liberty)
    report = WORK / "sta" / f"{corner}.rpt"
    report.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(
        os.environ,
        STA_LIBERTY=str(liberty),
        STA_NETLIST=str(RESULTS / "6_final.v"),
        STA_SPEF=str(RESULTS / "6_final.spef"),
        STA_SDC=str(ROOT / "flow" / "dsm_seq.sdc"),
        SEQUENCER_SDC=str(ROOT / "rtl" / "dsm_seq.sdc"),
        STA_REPORT=str(report),
    )
    command = ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (report.parent / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        fail(f"sta failed at the {corner} corner")

    worst = {}
    coverage = None
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "worst":
            worst[fields[1]] = (float(fields[2]), fields[3], fields[4])
        elif len(fields) >= 3 and fields[0] == "coverage":
            coverage = (int(fields[1]), fields[3:])
    if coverage is None or coverage[0] == 0:
        fail(f"no checked endpoints at the {corner} corner")
    for check in ("setup", "hold"):
        if check not in worst:
            fail(f"no {check} slack at the {corner} corner")
        slack = worst[check][0]
        if not math.isfinite(slack) or abs(slack) > 1e4:
            fail(f"{check} slack at the {corner} corner is not a path's: {slack}")
    return worst, coverage


def main():
    run_flow()
    violations = route_violations()

    figures = {}
    notes = []
    for corner, liberty in CORNERS.items():
        worst, (checked, exempt) = time_corner(corner, liberty)
        for check in ("setup", "hold"):
            slack, start, end = worst[check]
            figures[f"{check}_slack_{corner}_ns"] = slack
            notes.append(f"{corner} {check}: worst path {start} to {end}")
        notes.append(f"{corner}: {checked} endpoints checked, without checks (pd alone): {' '.join(exempt)}")

    for note in notes:
        print(note)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
