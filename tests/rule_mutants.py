#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rules.py"

# one threshold or geometry changed a copy: name, text in scripts/rules.py, its replacement
MUTANTS = [
    ("metal1 wide above 0.39 um", '"M1.e", 0.3, 1.0, 0.22', '"M1.e", 0.39, 1.0, 0.22'),
    ("metal1 wide space 0.24 um", '"M1.e", 0.3, 1.0, 0.22', '"M1.e", 0.3, 1.0, 0.24'),
    ("metal2 to 5 wide space 0.30 um", "0.39, 1.0, 0.24)", "0.39, 1.0, 0.30)"),
    ("metal2 to 5 wide above 0.3 um", "0.39, 1.0, 0.24)", "0.3, 1.0, 0.24)"),
    ("very wide above 5 um", "10.0, 10.0, 0.6)", "5.0, 10.0, 0.6)"),
    ("very wide run above 5 um", "10.0, 10.0, 0.6)", "10.0, 5.0, 0.6)"),
    ("very wide space 0.7 um", "10.0, 10.0, 0.6)", "10.0, 10.0, 0.7)"),
    ("topmetal2 wide above 1 um", "5.0, 50.0, 5.0)", "1.0, 50.0, 5.0)"),
    ("topmetal2 run above 10 um", "5.0, 50.0, 5.0)", "5.0, 10.0, 5.0)"),
    ("topmetal2 space 5.2 um", "5.0, 50.0, 5.0)", "5.0, 50.0, 5.2)"),
    ("run threshold halved", "None, run + 1, None", "None, run // 2 + 1, None"),
    ("width threshold halved", "half = width // 2", "half = width // 4"),
    ("LU.b at 16 um", "LUB_MAX_UM = 20.0", "LUB_MAX_UM = 16.0"),
    ("LU.b at 24 um", "LUB_MAX_UM = 20.0", "LUB_MAX_UM = 24.0"),
    ("LU.b with square growth", "ties.minkowski_sum(circle(radius))",
     "ties.minkowski_sum(db.Box(-radius, -radius, radius, radius))"),
    ("LU.b on areas touching the grown ties", "return nplus - ties.minkowski_sum(circle(radius))",
     "return nplus.not_interacting(ties.minkowski_sum(circle(radius)))"),
    ("wide-to-wide spacing only", "metal.separation_check(wide,", "wide.separation_check(wide,"),
]


def run_tests(script):
    environment = dict(os.environ, RULES_SCRIPT=str(script))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           "tests/test_rules.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False).returncode


def main():
    source = SCRIPT.read_text()
    verdicts = {"caught": [], "missed": [], "error": []}
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "rules.py"
        shutil.copy(SCRIPT, copy)
        if run_tests(copy) != 0:
            print("error: the tests fail on the unchanged script", file=sys.stderr)
            return 2
        for name, old, new in MUTANTS:
            if old not in source:
                verdicts["error"].append(name)
                print(f"{name}: text not found in scripts/rules.py", file=sys.stderr)
                continue
            copy.write_text(source.replace(old, new))
            status = run_tests(copy)
            verdict = {1: "caught", 0: "missed"}.get(status, "error")
            if verdict == "error":
                print(f"{name}: pytest exit {status}", file=sys.stderr)
            verdicts[verdict].append(name)
            print(f"{name}: {verdict}")

    print(f"rule_mutants_caught = {len(verdicts['caught'])}")
    print(f"rule_mutants_missed = {len(verdicts['missed'])}")
    return 2 if verdicts["error"] else 0


if __name__ == "__main__":
    sys.exit(main())
