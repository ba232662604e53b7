#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
PARAMETER_FILES = {"hv": "sg13g2_moshv_parm.lib", "lv": "sg13g2_moslv_parm.lib"}
RANGE_LINE = re.compile(r"^\*\s*(?:Valid range for model:)?\s*([LW])\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um"
                        r"\s*(nmos|pmos)?\s*$")
MOS_MODEL = re.compile(r"^sg13_(hv|lv)_([np]mos)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# the header gives its bounds to two decimals, so only a hundredth of a nanometre counts as inside
SLACK_UM = 1e-5


class RangeError(Exception):
    pass


def valid_ranges(path):
    """Bounds of L and W in um for nmos and pmos, from the first 'Valid range for model' block."""
    lines = Path(path).read_text(errors="replace").splitlines()
    start = next((index for index, line in enumerate(lines) if "Valid range for model" in line), None)
    if start is None:
        raise RangeError(f"{path}: no 'Valid range for model' in the header")

    ranges = {}
    for line in lines[start:]:
        match = RANGE_LINE.match(line)
        if not match:
            break
        size, low, high, kind = match.groups()
        for device in ([kind] if kind else ["nmos", "pmos"]):
            ranges[(device, size.lower())] = (float(low), float(high))
    wanted = {(device, size) for device in ("nmos", "pmos") for size in ("l", "w")}
    if set(ranges) != wanted:
        raise RangeError(f"{path}: the valid range names {sorted(ranges)}, not L and W of nmos and pmos")
    return ranges


def kit_ranges(pdk_root):
    ranges = {}
    for flavour, name in PARAMETER_FILES.items():
        path = Path(pdk_root) / MODELS / name
        if not path.is_file():
            raise RangeError(f"{path}: no such file")
        for (device, size), bounds in valid_ranges(path).items():
            ranges[(flavour, device, size)] = bounds
    return ranges


def value_um(text, card):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise RangeError(f"cannot read {text!r} in {card!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0) * 1e6


def mos_cards(path):
    """Name, flavour, device, length and finger width (um) of every MOS card, continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "MmXx":
            continue
        model = next((word for word in words[1:] if MOS_MODEL.match(word)), None)
        if model is None:
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in params or "l" not in params:
            raise RangeError(f"{path}: {words[0]} gives no w or no l")
        fingers = int(params.get("ng", "1"))
        if fingers < 1:
            raise RangeError(f"{path}: {words[0]} has ng={fingers}")
        flavour, device = MOS_MODEL.match(model).groups()
        yield words[0], flavour, device, value_um(params["l"], line), value_um(params["w"], line) / fingers


def outside(paths, ranges):
    found = []
    for path in paths:
        for name, flavour, device, length, finger in mos_cards(path):
            for size, value in (("l", length), ("w", finger)):
                low, high = ranges[(flavour, device, size)]
                if value < low - SLACK_UM or value > high + SLACK_UM:
                    what = "L" if size == "l" else "W a finger"
                    found.append(f"{path}: {name} sg13_{flavour}_{device} {what} {value:.4g} um outside "
                                 f"{low:g} to {high:g} um")
    return found


def main():
    parser = argparse.ArgumentParser(description="MOS cards outside the kit model's valid range")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()
    try:
        ranges = kit_ranges(args.pdk_root)
        found = outside(args.netlists, ranges)
    except (OSError, ValueError, RangeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"device_range_violations = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
