"""Draw the datasheet's plots from run records."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["font.size"] = 9

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import bitstream  # noqa: E402
from measure.loop import response  # noqa: E402
from measure.records import RecordError, read_columns  # noqa: E402
from measure.sndr import bin_powers  # noqa: E402

SIZE_IN = (6.4, 4.0)
DPI = 100

OPEN_LOOP_PNG = "ota1_open_loop.png"
SPECTRUM_PNG = "model_spectrum.png"
SWEEP_PNG = "sndr_level.png"
WAKE_UP_PNG = "wake_up.png"

CLOCK_HZ = 2.56e6
BAND_HZ = 10e3
CLOCKS = 74240
SNDR_LIMIT_DB = 78
SWEEP_HEADER = "level_dbfs,sndr_db"

MACRO_VECTORS = ["v(dout)", "v(ready)", "v(vin)", "v(vcm)", "v(xdut.xcore.ib1)", "v(xdut.xcore.v1)", "i(vdda)",
                 "i(vddd)"]

EXAMPLES = """\
examples:
  signoff sim signoff/dsm.toml ota1_ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/plots/ota1_ac
  python3 scripts/datasheet_plots.py \\
      --loop tt=build/plots/ota1_ac/spec/ota1_ac/tt/loop.txt \\
      --loop ss_hot=build/plots/ota1_ac/spec/ota1_ac/ss_hot/loop.txt
  python3 scripts/datasheet_plots.py --bits RUN/bits.txt --corner ss_hot --sndr SNDR_DB
  python3 scripts/datasheet_plots.py --sweep tt=tt.csv --sweep ss_hot=ss_hot.csv --dynamic-range DR_DB
  python3 scripts/datasheet_plots.py --macro RUN/macro.txt --pd-fall-us 0.978 --corner tt

RUN is the folder in which the bench wrote its record. Each plot is drawn only when its inputs are given, and
every input is read and checked before any plot is drawn. --corner names the corner of both --bits and --macro,
so two corners take two calls.
"""


def new_figure(rows=1, height_ratios=None):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE_IN, dpi=DPI, layout="constrained",
                                gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)
    return figure, axes


def save(figure, png):
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def listed(pairs):
    return ", ".join(f"{corner} from {path}" for corner, path in pairs)


# open-loop response

def read_loops(loops):
    curves = []
    for corner, path in loops:
        frequency, gain = response(path)
        magnitude = np.abs(gain)
        if np.any(magnitude == 0):
            raise RecordError(f"{path}: the response is zero at some frequency")
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)

        # Below its corner the response is the closing RC loop's, which rises with +90 degrees of phase. The curve
        # starts a decade above that corner, where the loop still moves the gain by about 0.1 dB and the phase by
        # 6 degrees.
        above = np.nonzero(phase < 45)[0]
        if above.size == 0:
            raise RecordError(f"{path}: the phase never leaves the closing loop's region")
        start = np.searchsorted(frequency, 10 * frequency[above[0]])
        if frequency.size - start < 2:
            raise RecordError(f"{path}: the record ends within a decade of the closing loop's corner")
        curves.append((corner, path, frequency[start:], 20 * np.log10(magnitude[start:]), phase[start:]))
    return curves


def draw_open_loop(curves, png):
    figure, (gain_axis, phase_axis) = new_figure(2)
    for corner, _, frequency, gain_db, phase in curves:
        gain_axis.semilogx(frequency, gain_db, label=corner)
        phase_axis.semilogx(frequency, phase, label=corner)
    gain_axis.axhline(0, color="0.4", linestyle="--", linewidth=0.8)
    phase_axis.axhline(-180, color="0.4", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("Gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_xlim(min(curve[2][0] for curve in curves), max(curve[2][-1] for curve in curves))
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(loc="lower left")
    save(figure, png)
    pairs = [(curve[0], curve[1]) for curve in curves]
    return (f"{png}: OTA1 open-loop gain and phase into 3 pF from the RC loop-closing AC run, from a decade above "
            f"the closing loop's corner; {listed(pairs)}")


# model spectrum

def read_bits(path):
    return bitstream.read_bits(path, CLOCKS)


def full_scale_bin(length):
    # The reference is the peak bin of a full-scale sine, so the tone reads at its level. With the Hann window a
    # bin of noise then reads 1.76 dB above its share of the band's power, whose noise bandwidth is 1.5 bins.
    tone = np.cos(2 * np.pi * (length // 8) * np.arange(length) / length)
    return float(np.max(bin_powers(tone)))


def spectrum(record):
    powers = bin_powers(record)[1:len(record) // 2 + 1]
    frequency = np.arange(1, powers.size + 1) * CLOCK_HZ / len(record)
    floor = np.finfo(float).tiny
    return frequency, 10 * np.log10(np.maximum(powers, floor) / full_scale_bin(len(record)))


def draw_spectrum(record, bits_path, corner, sndr_db, png):
    frequency, dbfs = spectrum(record)
    figure, axis = new_figure()
    axis.axvspan(frequency[0], BAND_HZ, color="0.9", label="10 kHz band")
    label = corner if sndr_db is None else f"{corner}, SNDR {sndr_db:.1f} dB"
    axis.semilogx(frequency, dbfs, linewidth=0.5, label=label)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(max(np.min(dbfs), -200) - 5, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power per bin (dBFS)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="upper left")
    save(figure, png)
    sndr = "" if sndr_db is None else f", SNDR {sndr_db:.1f} dB"
    return (f"{png}: output spectrum of the model at {corner}, {CLOCKS:,} bits at 2.56 MHz from {bits_path}, "
            f"window-weighted mean removed, Hann window, dBFS referred to the peak bin of a full-scale sine{sndr}")


# sndr against level

def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such sweep")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if not lines or lines[0] != SWEEP_HEADER:
        raise RecordError(f"{path}: the first line must be {SWEEP_HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: expected a finite level and SNDR, found {line[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} levels, at least 2 needed")
    rows = np.array(sorted(rows))
    if np.any(np.diff(rows[:, 0]) == 0):
        raise RecordError(f"{path}: a level appears twice")
    return rows[:, 0], rows[:, 1]


def read_sweeps(sweeps):
    return [(corner, path, *read_sweep(path)) for corner, path in sweeps]


def draw_sweep(curves, dynamic_range_db, png):
    figure, axis = new_figure()
    for corner, _, level, sndr in curves:
        axis.plot(level, sndr, marker="o", markersize=3, label=corner)
    axis.axhline(SNDR_LIMIT_DB, color="0.3", linestyle="--", linewidth=0.8, label=f"{SNDR_LIMIT_DB} dB minimum")
    if dynamic_range_db is not None:
        low = min(curve[2][0] for curve in curves)
        high = max(curve[2][-1] for curve in curves)
        span = np.array([low, high])
        axis.plot(span, span + dynamic_range_db, color="0.5", linestyle=":", linewidth=1,
                  label=f"DR {dynamic_range_db:.1f} dB")
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left")
    save(figure, png)
    pairs = [(curve[0], curve[1]) for curve in curves]
    dynamic_range = "" if dynamic_range_db is None else f", dynamic range {dynamic_range_db:.1f} dB"
    return f"{png}: SNDR against input level; {listed(pairs)}{dynamic_range}"


# wake-up

def read_macro(path, pd_fall_us):
    table = read_columns(path, 2 * len(MACRO_VECTORS))
    times = table[:, 0::2]
    if np.any(times != times[:, :1]):
        raise RecordError(f"{path}: the time columns of the {len(MACRO_VECTORS)} vectors differ")
    time_us = times[:, 0] * 1e6
    if np.any(np.diff(time_us) <= 0):
        raise RecordError(f"{path}: the time column is not rising")
    if not time_us[0] < pd_fall_us < time_us[-1]:
        raise RecordError(f"{path}: PD falls at {pd_fall_us:g} us, outside the record's "
                          f"{time_us[0]:g} to {time_us[-1]:g} us")
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(MACRO_VECTORS)}
    return time_us, waves


def draw_wake_up(record, macro_path, pd_fall_us, corner, png):
    time_us, waves = record
    figure, axes = new_figure(4, height_ratios=[0.6, 1, 1, 0.6])
    pd_axis, bias_axis, v1_axis, ready_axis = axes

    pd_axis.plot([time_us[0], pd_fall_us, pd_fall_us, time_us[-1]], [1, 1, 0, 0], label=corner)
    pd_axis.set_yticks([0, 1], ["low", "high"])
    pd_axis.set_ylim(-0.3, 1.3)
    pd_axis.set_ylabel("PD")
    pd_axis.legend(loc="upper right")

    bias_axis.plot(time_us, waves["v(xdut.xcore.ib1)"])
    bias_axis.set_ylabel("ib1 (V)")

    v1_axis.plot(time_us, waves["v(xdut.xcore.v1)"] - waves["v(vcm)"])
    v1_axis.set_ylabel("v1 - VCM (V)")

    ready_axis.plot(time_us, waves["v(ready)"])
    ready_axis.set_ylabel("READY (V)")
    ready_axis.set_xlabel("Time (us)")
    ready_axis.set_xlim(time_us[0], time_us[-1])

    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.axvline(pd_fall_us, color="0.5", linestyle="--", linewidth=0.8)
    save(figure, png)
    return f"{png}: wake-up of the macro at {corner} from {macro_path}, PD falls at {pd_fall_us:g} us"


# command line

def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PATH")
    return corner, path


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], epilog=EXAMPLES,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default: doc)")
    parser.add_argument("--loop", type=corner_path, action="append", default=[], metavar="CORNER=PATH",
                        help=f"loop.txt of the ota1_ac bench at a corner, for {OPEN_LOOP_PNG}; repeat for more")
    parser.add_argument("--bits", metavar="PATH", help=f"the model's bitstream, one bit a line, for {SPECTRUM_PNG}")
    parser.add_argument("--sndr", type=finite, metavar="DB", help="SNDR of that bitstream, for the legend")
    parser.add_argument("--sweep", type=corner_path, action="append", default=[], metavar="CORNER=PATH",
                        help=f"CSV of {SWEEP_HEADER} at a corner, for {SWEEP_PNG}; repeat for more")
    parser.add_argument("--dynamic-range", type=finite, metavar="DB", help="dynamic range to mark on the sweep")
    parser.add_argument("--macro", metavar="PATH", help=f"wrdata record of a whole-macro run, for {WAKE_UP_PNG}")
    parser.add_argument("--pd-fall-us", type=finite, metavar="US", help="time at which PD falls in that run")
    parser.add_argument("--corner", metavar="NAME", help="corner of --bits and --macro")
    args = parser.parse_args(argv)

    for option, pairs in (("--loop", args.loop), ("--sweep", args.sweep)):
        corners = [corner for corner, _ in pairs]
        if len(set(corners)) != len(corners):
            parser.error(f"{option} names a corner twice")
    if args.sndr is not None and not args.bits:
        parser.error("--sndr needs --bits")
    if args.dynamic_range is not None and not args.sweep:
        parser.error("--dynamic-range needs --sweep")
    if args.pd_fall_us is not None and not args.macro:
        parser.error("--pd-fall-us needs --macro")
    if args.macro and args.pd_fall_us is None:
        parser.error("--macro needs --pd-fall-us")
    if (args.bits or args.macro) and not args.corner:
        parser.error("--bits and --macro need --corner")
    if args.corner and not (args.bits or args.macro):
        parser.error("--corner needs --bits or --macro")
    if not (args.loop or args.bits or args.sweep or args.macro):
        parser.error("no plot asked for: give --loop, --bits, --sweep or --macro")
    return args


def main(argv=None):
    args = parse(argv)
    out = Path(args.out)

    # read and check every input before any plot is drawn
    plots = []
    try:
        if args.loop:
            curves = read_loops(args.loop)
            plots.append(lambda: draw_open_loop(curves, out / OPEN_LOOP_PNG))
        if args.bits:
            bits = read_bits(args.bits)
            plots.append(lambda: draw_spectrum(bits, args.bits, args.corner, args.sndr, out / SPECTRUM_PNG))
        if args.sweep:
            sweeps = read_sweeps(args.sweep)
            plots.append(lambda: draw_sweep(sweeps, args.dynamic_range, out / SWEEP_PNG))
        if args.macro:
            macro = read_macro(args.macro, args.pd_fall_us)
            plots.append(lambda: draw_wake_up(macro, args.macro, args.pd_fall_us, args.corner, out / WAKE_UP_PNG))
        for draw in plots:
            print(draw())
    except (RecordError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
