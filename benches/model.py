"""The modulator's real-number model at one corner: block runs for its parameters, then the model's SNDR."""

import argparse
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import read_bits  # noqa: E402
from measure.records import RecordError, print_figures  # noqa: E402
from measure.sndr import sndr_db  # noqa: E402

SOURCES = ["sc_integrator.sv", "comparator.sv", "input_noise.sv"]
CLOCK_HZ = 2.56e6
CLOCKS = 74240
PERIODS = 29
BAND_HZ = 10e3
FULL_SCALE_V = 0.75
LEVEL_DBFS = -6.0
FIT_TOP_DBFS = -30
LIMITS = ROOT / "signoff" / "dsm.limits.toml"


def compile_model(folder, top="dsm_model.sv"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(top).stem}.vvp"
    sources = [str(ROOT / "model" / name) for name in SOURCES + [top]]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_vvp(image, plusargs, folder):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in log.upper() or "$finish called" not in log:
        raise SystemExit(f"vvp {image.name} failed:\n{log}")
    return log


def offset_bars():
    """OTA1 and comparator offsets at the bars of their rows, in volts."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows["ota1_offset"]["max"] * 1e-3, rows["comp_offset"]["max"] * 1e-3


def plusargs(parameters, level_dbfs=LEVEL_DBFS, temp_c=None):
    """The model's plusargs from the block figures."""
    ota1_offset, comp_offset = offset_bars()
    return {
        "clocks": CLOCKS, "periods": PERIODS, "clock_hz": CLOCK_HZ, "band_hz": BAND_HZ,
        "amplitude_v": f"{FULL_SCALE_V * 10 ** (level_dbfs / 20):.9g}",
        "temp_c": temp_c if temp_c is not None else parameters["ota1_noise_temp_c"],
        "cs1": f"{parameters['cs1_pf'] * 1e-12:.6g}", "ci1": f"{parameters['ci1_pf'] * 1e-12:.6g}",
        "cx1": f"{parameters['cx1_pf'] * 1e-12:.6g}",
        "cs2": f"{parameters['cs2_pf'] * 1e-12:.6g}", "cr2": f"{parameters['cr2_pf'] * 1e-12:.6g}",
        "ci2": f"{parameters['ci2_pf'] * 1e-12:.6g}",
        "gain1_db": parameters["ota1_gain_db"], "ugf1_hz": parameters["ota1_ugf_mhz"] * 1e6,
        "slew1_v_per_us": parameters["ota1_slew_v_us"],
        # OTA2 is OTA1 at half the widths, currents and Cc, so its slew rate is OTA1's
        "gain2_db": parameters["ota2_gain_db"], "ugf2_hz": parameters["ota2_ugf_mhz"] * 1e6,
        "slew2_v_per_us": parameters["ota1_slew_v_us"],
        "settle_ns": parameters["p2_ns"],
        "ota1_offset_v": ota1_offset, "comp_offset_v": comp_offset,
        "white1_v_per_rthz": f"{parameters['ota1_folded_nv'] * 1e-9:.6g}",
        "flicker1_rms_v": f"{parameters['ota1_flicker_uv'] * 1e-6:.6g}",
    }


def model_sndr(image, arguments, folder):
    """SNDR of one model run and the noise terms that the model prints."""
    bits_path = folder / "bits.txt"
    bits_path.unlink(missing_ok=True)
    log = run_vvp(image, dict(arguments, bits=bits_path.name), folder)
    bits = read_bits(bits_path, CLOCKS)
    terms = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("noise_"):
            terms[name] = float(value)
    if len(terms) != 4:
        raise RecordError(f"the model printed {len(terms)} of its 4 noise lines")
    return sndr_db(bits, CLOCK_HZ, PERIODS * CLOCK_HZ / CLOCKS, BAND_HZ, length=CLOCKS), terms


def replay_first_integrator(folder, inputs, decisions, v1_start, parameters, offset_v):
    """v1 from VCM of the model's first integrator stepped on recorded inputs and decisions, start value first."""
    image = compile_model(folder, "replay.sv")
    decisions = np.asarray(decisions)
    if len(inputs) != len(decisions) or not np.all(np.abs(decisions) == 1):
        raise RecordError("the replay needs one decision of +1 or -1 for each input sample")
    lines = [f"{u:.9e} {int(y)}" for u, y in zip(inputs, decisions)]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")
    out = folder / "replay.txt"
    out.unlink(missing_ok=True)
    run_vvp(image, {"record": "record.txt", "out": out.name, "v1_start": f"{v1_start:.9e}",
                    "offset_v": f"{offset_v:.9e}",
                    "cs1": f"{parameters['cs1_pf'] * 1e-12:.6g}", "ci1": f"{parameters['ci1_pf'] * 1e-12:.6g}",
                    "cx1": f"{parameters['cx1_pf'] * 1e-12:.6g}", "gain1_db": parameters["ota1_gain_db"],
                    "ugf1_hz": parameters["ota1_ugf_mhz"] * 1e6, "slew1_v_per_us": parameters["ota1_slew_v_us"],
                    "settle_ns": parameters["p2_ns"]}, folder)
    values = np.loadtxt(out, ndmin=1) if out.is_file() else np.array([])
    if len(values) != len(inputs) + 1:
        raise RecordError(f"{out}: {len(values)} values, {len(inputs) + 1} expected")
    return values


def swing_error_pct(reference, model):
    """Difference of the peaks of abs(v1) in per cent of the reference's peak."""
    reference_peak = np.max(np.abs(reference))
    return float(100 * abs(np.max(np.abs(model)) - reference_peak) / reference_peak)


def corner_parameters(folder):
    from benches.block_params import block_parameters
    return block_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "blocks")


def budget_lines(terms):
    print("noise term                     model     budget   source")
    print(f"switch kT/C, 2 kT/Cs1          {terms['noise_ktc_db']:6.1f} dB  89.1 dB  capacitors of the netlist")
    print(f"OTA1 white, folded             {terms['noise_white_db']:6.1f} dB  90.1 dB  .noise estimate")
    print(f"OTA1 flicker, lowest bin-10 kHz {terms['noise_flicker_db']:5.1f} dB  89.3 dB  .noise estimate")


def corner(folder):
    parameters = corner_parameters(folder)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
    image = compile_model(folder / "model")
    sndr, terms = model_sndr(image, plusargs(parameters), folder / "model")
    budget_lines(terms)
    ota1_offset, comp_offset = offset_bars()
    print_figures({"sndr_db": sndr, **terms, **parameters, "ota1_offset_bar_mv": ota1_offset * 1e3,
                   "comp_offset_bar_mv": comp_offset * 1e3})


def dynamic_range(levels, sndrs, fit_top=FIT_TOP_DBFS):
    """Full scale less the level at which the straight line through SNDR against level at and below fit_top crosses
    0 dB."""
    levels, sndrs = np.asarray(levels, dtype=float), np.asarray(sndrs, dtype=float)
    low = levels <= fit_top
    if low.sum() < 3:
        raise RecordError(f"{low.sum()} levels at or below {fit_top} dBFS, at least 3 needed")
    slope, intercept = np.polyfit(levels[low], sndrs[low], 1)
    if not 0.8 < slope < 1.2:
        raise RecordError(f"SNDR rises {slope:.2f} dB a dB of level below {fit_top} dBFS, not about 1")
    return float(intercept / slope)


def sweep(parameter_file, levels, folder):
    """SNDR at each level from saved block figures, written to folder/sndr_level.csv."""
    parameters = json.loads(Path(parameter_file).read_text())
    image = compile_model(folder)
    sndrs = []
    for level in levels:
        sndr, _ = model_sndr(image, plusargs(parameters, level), folder)
        sndrs.append(sndr)
        print(f"{level:7.1f} dBFS  {sndr:6.2f} dB", flush=True)
    lines = ["level_dbfs,sndr_db"] + [f"{level:.1f},{sndr:.3f}" for level, sndr in zip(levels, sndrs)]
    (folder / "sndr_level.csv").write_text("\n".join(lines) + "\n")
    print_figures({"peak_sndr_db": max(sndrs), "peak_level_dbfs": levels[int(np.argmax(sndrs))],
                   "dynamic_range_db": dynamic_range(levels, sndrs)})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", metavar="PARAMETERS_JSON", help="SNDR over input level from saved parameters")
    parser.add_argument("--levels", default="-80:0:2", help="first:last:step in dBFS")
    parser.add_argument("--out", default="build/sweep", help="folder of the sweep")
    arguments = parser.parse_args(argv)
    if arguments.sweep:
        first, last, step = (float(word) for word in arguments.levels.split(":"))
        levels = np.arange(first, last + step / 2, step)
        sweep(arguments.sweep, levels, Path(arguments.out))
        return
    corner(Path(os.environ.get("SIGNOFF_DIR", "build/model")))


if __name__ == "__main__":
    main()
