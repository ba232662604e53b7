"""Whole-macro transient runs: the modulator bench and the CPU timing run."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import dc_input, tone_dbfs  # noqa: E402
from measure.records import RecordError, print_figures, read_columns  # noqa: E402
from measure.settling import settle_time  # noqa: E402

PERIOD = 1 / 2.56e6
VCM, HALF_SCALE = 1.5, 0.375
PD_EDGE = 2
RESET_CLOCKS = 32
SINE_CLOCKS = 256
FILTER_CLOCKS = 30
DC_CLOCKS = 128
# ngspice stops now and then with "timestep too small" at a clock edge in the kit's compiled models. A dc run
# is then made once more with a smaller TMAX, which takes another sequence of steps through the same circuit.
# A modulator run is not, because a second run of 80 minutes would take CI past its limit.
TMAX = (10e-9, 5e-9)
OPTIONS = "reltol=2e-4"
RAMP = 100e-9
SAVED = ["v(clk)", "v(pd)", "v(dout)", "v(ready)", "v(vcm)", "v(xdut.xcore.ib1)", "v(xdut.xcore.v1)",
         "i(vdda)", "i(vddd)"]


def rising(k):
    return PERIOD / 2 + k * PERIOD


def pd_fall():
    """pd crosses half its swing 1 ns after the clock does, the worst alignment for the sequence."""
    return rising(PD_EDGE) + 1.5e-9


def sine(start):
    return f"sin({VCM} {HALF_SCALE} 10k {start:.12g})"


def deck(header, netlist, stop, vin, tmax):
    half = PERIOD / 2
    return f"""* vineyard-sigma whole macro
.include "{header}"
.include "{netlist}"
.include "{ROOT}/build/dsm_seq.spice"
.include "{ROOT}/top/dsm_core.spice"
.include "{ROOT}/top/dsm_top.spice"

* supplies ramp with pd high, so the run starts from a defined power-down state and needs no operating point
vdda vdda 0 pwl(0 0 {RAMP:.12g} {{vdd}})
vddd vddd 0 pwl(0 0 {RAMP:.12g} {{vddd}})

* references and input through their source impedance
vcms vcms 0 {VCM}
rcm vcms vcm 100
vrps vrps 0 {VCM + 0.75}
rrp vrps vrefp 100
vrns vrns 0 {VCM - 0.75}
rrn vrns vrefn 100
vins vins 0 {vin}
rin vins vin 1k

* clock and power-down from 1.2 v logic
vclks clks 0 pulse(0 {{vddd}} {half:.12g} 1n 1n {half - 1e-9:.12g} {PERIOD:.12g})
rclk clks clk 100
vpds pds 0 pwl(0 0 {RAMP:.12g} {{vddd}} {pd_fall() - 0.5e-9:.12g} {{vddd}} {pd_fall() + 0.5e-9:.12g} 0)
rpd pds pd 100

xdut vdda vddd 0 vin vcm vrefp vrefn clk pd dout ready dsm_top
cdout dout 0 20f
cready ready 0 20f

.option {OPTIONS}
.save {" ".join(SAVED)}
.tran 1n {stop:.12g} 0 {tmax:.12g} uic
.control
run
wrdata macro.txt {" ".join(SAVED)}
.endc
.end
"""


def simulate(folder, header, netlist, stop, vin, limits=TMAX[:1]):
    """Times, saved waves and CPU seconds of all attempts. Any failure but a step-size stop ends the run."""
    before = os.times()
    for attempt, tmax in enumerate(limits, 1):
        (folder / "macro.sp").write_text(deck(header, netlist, stop, vin, tmax))
        (folder / "macro.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "macro.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"macro_{attempt}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|singular matrix", line)]
        if done.returncode == 0 and not bad:
            break
        stopped = [line for line in bad if "timestep too small" in line.lower()]
        if stopped and attempt < len(limits):
            print(f"attempt {attempt} with TMAX {tmax:g} stopped at the step-size limit, see macro_{attempt}.log")
        if not stopped or attempt == len(limits):
            raise SystemExit(f"ngspice failed in {folder}: {(bad or ['exit code %d' % done.returncode])[0]}")
    after = os.times()
    table = read_columns(folder / "macro.txt", 2 * len(SAVED), minimum_rows=100)
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(SAVED)}
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return table[:, 0], waves, cpu, attempt


def at(times, values, instants):
    return np.interp(instants, times, values)


def sampled_bits(times, dout, ready, vddd):
    """DOUT and READY read a quarter period after each falling CLK edge, and the index of the first bit after READY.

    READY must rise on the 32nd rising edge after pd falls, or the 33rd where pd falls just before an edge.
    """
    falls = rising(np.arange(PD_EDGE, int(times[-1] / PERIOD) + 1)) + PERIOD / 2
    falls = falls[falls + PERIOD / 4 < times[-1]]
    bits = (at(times, dout, falls + PERIOD / 4) > vddd / 2).astype(int)
    ready = (at(times, ready, falls + PERIOD / 4) > vddd / 2).astype(int)
    if not ready.any():
        raise RecordError("READY never rose")
    start = int(np.argmax(ready))
    edge = round((falls[start] - PERIOD / 2 - rising(PD_EDGE)) / PERIOD)
    if edge not in (RESET_CLOCKS, RESET_CLOCKS + 1):
        raise RecordError(f"READY rose on rising edge {edge} after pd fell")
    return falls, bits, ready, start


def modulator(folder, header, netlist, vdd, vddd):
    ready_edge = rising(PD_EDGE + RESET_CLOCKS)
    record = SINE_CLOCKS + FILTER_CLOCKS
    stop = ready_edge + (record + 1) * PERIOD
    times, waves, _, attempts = simulate(folder, header, netlist, stop, sine(ready_edge))

    falls, bits, ready, start = sampled_bits(times, waves["v(dout)"], waves["v(ready)"], vddd)
    tone = tone_dbfs(bits, ready, start)

    # wake-up: bias node and v1 at the end of each phase 1, against their values at READY
    ready_time = falls[start] - PERIOD / 2
    window = (times >= pd_fall()) & (times <= ready_time)
    bias_final = at(times, waves["v(xdut.xcore.ib1)"], ready_time)
    bias_us = settle_time(times[window], waves["v(xdut.xcore.ib1)"][window], bias_final, 0.01, pd_fall()) * 1e6
    phase_ends = falls[(falls > pd_fall()) & (falls < ready_time)]
    v1_ends = at(times, waves["v(xdut.xcore.v1)"], phase_ends)
    ota1_us = settle_time(phase_ends, v1_ends, v1_ends[-1], 0.01, pd_fall()) * 1e6

    # swing of v1 over the sine
    sine_ends = falls[start:start + SINE_CLOCKS]
    swing = np.max(np.abs(at(times, waves["v(xdut.xcore.v1)"], sine_ends) - at(times, waves["v(vcm)"], sine_ends)))

    # power over the sine
    span = (times >= ready_time) & (times <= ready_time + SINE_CLOCKS * PERIOD)
    duration = times[span][-1] - times[span][0]
    current_a = abs(np.trapezoid(waves["i(vdda)"][span], times[span])) / duration
    current_d = abs(np.trapezoid(waves["i(vddd)"][span], times[span])) / duration
    power = (current_a * vdd + current_d * vddd) * 1e3

    print_figures({"tone_dbfs": tone, "bias_us": bias_us, "ota1_us": ota1_us, "power_mw": power, "swing1_v": swing,
                   "ivdda_ua": current_a * 1e6, "ivddd_ua": current_d * 1e6, "attempts": attempts})


def timing(folder, header, netlist, clocks):
    stop = pd_fall() + clocks * PERIOD
    times, _, cpu, attempts = simulate(folder, header, netlist, stop, sine(stop))
    simulated = stop / PERIOD
    print_figures({"clocks": simulated, "points_per_clock": len(times) / simulated, "cpu_s_per_clock": cpu / simulated,
                   "cpu_s": cpu, "attempts": attempts})


def dc_error(folder, header, netlist, vin_fs, vddd):
    """Input-referred error of the sinc2-weighted density of ones at a DC input."""
    level = vin_fs * 2 * HALF_SCALE
    stop = rising(PD_EDGE + RESET_CLOCKS) + (DC_CLOCKS + FILTER_CLOCKS + 1) * PERIOD
    times, waves, _, attempts = simulate(folder, header, netlist, stop, f"{VCM + level:.12g}", TMAX)
    falls, bits, ready, start = sampled_bits(times, waves["v(dout)"], waves["v(ready)"], vddd)
    error = dc_input(bits, ready, start, DC_CLOCKS) - level
    print_figures({"error_mv": abs(error) * 1e3, "attempts": attempts})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["modulator", "timing", "dc"])
    parser.add_argument("--clocks", type=int, default=20)
    arguments = parser.parse_args(argv)
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd, vddd = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDDD"])
    started = time.time()
    if arguments.run == "modulator":
        modulator(folder, header, netlist, vdd, vddd)
    elif arguments.run == "dc":
        dc_error(folder, header, netlist, float(environment["SIGNOFF_VIN_FS"]), vddd)
    else:
        timing(folder, header, netlist, arguments.clocks)
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
