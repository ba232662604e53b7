#!/usr/bin/env python3
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# what the tests read besides the scripts themselves
TREES = ["scripts", "measure", "tests", "layout", "cells", "top"]


def wide(layer, rule):
    row = f'("{layer}", "wide", "{rule}", 0.39, 1.0, 0.24)'
    return [
        (f"{layer} wide space 0.30 um", row, row.replace("0.24)", "0.30)")),
        (f"{layer} wide above 0.3 um", row, row.replace("0.39,", "0.3,")),
    ]


def very_wide(layer, rule):
    row = f'("{layer}", "very_wide", "{rule}", 10.0, 10.0, 0.6)'
    return [
        (f"{layer} very wide space 0.3 um", row, row.replace("0.6)", "0.3)")),
        (f"{layer} very wide above 20 um", row, row.replace("10.0, 10.0", "20.0, 10.0")),
        (f"{layer} very wide run above 30 um", row, row.replace("10.0, 10.0", "10.0, 30.0")),
    ]


# one threshold, geometry or rule changed a copy: name, text in the script, its replacement
RULES = [
    ("metal1 wide above 0.39 um", '"M1.e", 0.3, 1.0, 0.22', '"M1.e", 0.39, 1.0, 0.22'),
    ("metal1 wide space 0.24 um", '"M1.e", 0.3, 1.0, 0.22', '"M1.e", 0.3, 1.0, 0.24'),
    *wide("metal2", "M2.e"), *wide("metal3", "M3.e"), *wide("metal4", "M4.e"), *wide("metal5", "M5.e"),
    *very_wide("metal1", "M1.f"), *very_wide("metal2", "M2.f"), *very_wide("metal3", "M3.f"),
    *very_wide("metal4", "M4.f"), *very_wide("metal5", "M5.f"),
    ("metal1 very wide row removed", '    ("metal1", "very_wide", "M1.f", 10.0, 10.0, 0.6),\n', ""),
    ("topmetal2 wide above 1 um", "5.0, 50.0, 5.0)", "1.0, 50.0, 5.0)"),
    ("topmetal2 run above 10 um", "5.0, 50.0, 5.0)", "5.0, 10.0, 5.0)"),
    ("topmetal2 space 5.2 um", "5.0, 50.0, 5.0)", "5.0, 50.0, 5.2)"),
    ("inductor not left out", 'lines = metal - region(layout, cell, IND) if layer == "topmetal2" else metal',
     "lines = metal"),
    ("run threshold halved", "None, run + 1, None", "None, run // 2 + 1, None"),
    ("width threshold halved", "half = width // 2", "half = width // 4"),
    ("wide-to-wide spacing only", "metal.separation_check(wide,", "wide.separation_check(wide,"),
    ("LU.b at 16 um", "LUB_MAX_UM = 20.0", "LUB_MAX_UM = 16.0"),
    ("LU.b at 24 um", "LUB_MAX_UM = 20.0", "LUB_MAX_UM = 24.0"),
    ("LU.b with square growth", "ties.minkowski_sum(circle(radius))",
     "ties.minkowski_sum(db.Box(-radius, -radius, radius, radius))"),
    ("LU.b on areas touching the grown ties", "return nplus - ties.minkowski_sum(circle(radius))",
     "return nplus.not_interacting(ties.minkowski_sum(circle(radius)))"),
    ("N+ under nSD block counted", "nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell",
     "nplus = (activ - psd) & pwell"),
    ("N+ under pwell block counted", "             - region(layout, cell, PWELL_BLOCK)\n", ""),
    ("N+ without a tie passes", "    if ties.is_empty():\n", "    if False:\n"),
    ("layout without metal passes", "    if all(region(layout, cell, layer).is_empty()",
     "    if False and all(region(layout, cell, layer).is_empty()"),
    ("NW.b1 at 0.9 um", "NW_B1_UM = 1.8", "NW_B1_UM = 0.9"),
    ("NW.b1 at 3.6 um", "NW_B1_UM = 1.8", "NW_B1_UM = 3.6"),
    ("wells joined through p+ diffusion", "taps = (layer(ACTIV) - layer(PSD)) & nwell", "taps = layer(ACTIV) & nwell"),
    ("untapped wells left out", "        nets.append(wells.merged())\n",
     "        if not l2n.shapes_of_net(net, taps, True).is_empty():\n            nets.append(wells.merged())\n"),
    ("wells on one net compared", "        for second in nets[index + 1:]:", "        for second in nets[index:]:"),
]

MERGE = [
    ("any device on two nets a dummy", "if len(set(nodes)) == 1 and len(nodes) in (2, 4):",
     "if len(set(nodes)) <= 2:"),
    ("mos dummies kept", "if len(set(nodes)) == 1 and len(nodes) in (2, 4):",
     "if len(set(nodes)) == 1 and len(nodes) == 2:"),
    ("coupling capacitors off VSS dropped", "        if not line.startswith((\"X\", \"x\")):\n",
     "        if line.startswith(\"C\") and \"VSS\" not in line.split()[1:3]:\n            continue\n"
     "        if not line.startswith((\"X\", \"x\")):\n"),
    ("capacitors off VSS dropped", "        if not MOS.match(model):\n",
     "        if not MOS.match(model) and \"VSS\" not in nodes:\n            continue\n"
     "        if not MOS.match(model):\n"),
    ("length left out of the key", 'SIZES = ("ad", "as", "pd", "ps")', 'SIZES = ("l", "ad", "as", "pd", "ps")'),
    ("width left out of the key", 'SIZES = ("ad", "as", "pd", "ps")', 'SIZES = ("w", "ad", "as", "pd", "ps")'),
    ("gate left out of the key", "key = (model, gate, bulk,", "key = (model, bulk, bulk,"),
    ("one net's diffusion not halved", "share = (0.5 if drain == source else 1.0) / group", "share = 1.0 / group"),
    ("areas not divided among the fingers", 'share = (0.5 if drain == source else 1.0) / group["count"]',
     "share = 0.5 if drain == source else 1.0"),
    ("count written as ng", 'f"m={group[\'count\']}"', 'f"ng={group[\'count\']}"'),
    ("areas not kept to their nets", 'for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):',
     'for net, area, perimeter in ((drain, "as", "ps"), (source, "ad", "pd")):'),
    ("pico read as nano", '"p": 1e-12', '"p": 1e-9'),
]

RANGE = [
    ("finger width not divided by ng", 'value_um(params["w"], line) / fingers', 'value_um(params["w"], line)'),
    ("micrometre scale doubled", "* SUFFIX.get(match.group(2), 1.0) * 1e6", "* SUFFIX.get(match.group(2), 1.0) * 2e6"),
    ("upper bound doubled", "value > high + SLACK_UM", "value > 2 * high + SLACK_UM"),
    ("lower bound halved", "value < low - SLACK_UM", "value < low / 2 - SLACK_UM"),
    ("nmos and pmos lengths exchanged", 'for device in ([kind] if kind else ["nmos", "pmos"]):',
     'for device in ([{"nmos": "pmos", "pmos": "nmos"}[kind]] if kind else ["nmos", "pmos"]):'),
    ("lv file read for hv", '"hv": "sg13g2_moshv_parm.lib"', '"hv": "sg13g2_moslv_parm.lib"'),
]

COMPARATOR = [
    ("clock edge at a quarter swing", "edges = rising_edges(times, clock, vdd / 2)",
     "edges = rising_edges(times, clock, vdd / 4)"),
    ("agreement taken for disagreement", '"disagree": held != (inputs > 0)', '"disagree": held == (inputs > 0)'),
    ("decision read after it changes", "held = np.interp(edges[1:] - 1e-9,", "held = np.interp(edges[1:] + 20e-9,"),
    ("kick against twice vcm", "kicks = np.interp(instants, times, negative) - vcm",
     "kicks = np.interp(instants, times, negative) - 2 * vcm"),
    ("kick in half millivolts", '"kick_max_mv": float(np.max(result["kicks"])) * 1e3',
     '"kick_max_mv": float(np.max(result["kicks"])) * 2e3'),
    ("inputs with the sign swapped", "inputs = np.interp(instants, times, positive) - np.interp(instants, times, negative)",
     "inputs = np.interp(instants, times, negative) - np.interp(instants, times, positive)"),
]

TARGETS = [
    ("scripts/rules.py", ["tests/test_rules.py", "tests/test_rules_drawn.py"], RULES),
    ("scripts/merge_fingers.py", ["tests/test_merge_fingers.py"], MERGE),
    ("scripts/device_range.py", ["tests/test_device_range.py"], RANGE),
    ("measure/comparator.py", ["tests/test_comparator.py"], COMPARATOR),
]


def run_tests(copy, tests):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *tests],
                          cwd=copy, capture_output=True, text=True, check=False).returncode


def main():
    errors = 0
    caught_total = missed_total = 0
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        for tree in TREES:
            shutil.copytree(ROOT / tree, copy / tree, ignore=shutil.ignore_patterns("__pycache__"))

        for script, tests, mutants in TARGETS:
            target = copy / script
            source = target.read_text()
            if run_tests(copy, tests) != 0:
                print(f"error: the tests of {script} fail on the unchanged script", file=sys.stderr)
                errors += 1
                continue
            caught = missed = 0
            for name, old, new in mutants:
                if source.count(old) != 1:
                    print(f"{script}: {name}: text found {source.count(old)} times, not once", file=sys.stderr)
                    errors += 1
                    continue
                target.write_text(source.replace(old, new))
                status = run_tests(copy, tests)
                verdict = {1: "caught", 0: "missed"}.get(status, "error")
                if verdict == "error":
                    print(f"{script}: {name}: pytest exit {status}", file=sys.stderr)
                    errors += 1
                caught += verdict == "caught"
                missed += verdict == "missed"
                print(f"{script}: {name}: {verdict}")
            target.write_text(source)
            print(f"{script}: {caught} of {len(mutants)} changed copies caught, {missed} missed")
            caught_total += caught
            missed_total += missed

    print(f"mutants_caught = {caught_total}")
    print(f"mutants_missed = {missed_total}")
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
