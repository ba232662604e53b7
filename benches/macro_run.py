"""Whole-macro transient runs: the modulator bench, the DC bench, the CPU timing run and the sequencer cross-check."""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.block_params import core_wire_loads, first_integrator_parameters  # noqa: E402
from benches.cosim import bridge_cards, compile_sequencer  # noqa: E402
from benches.model import replay_first_integrator, swing_error_pct  # noqa: E402
from benches.ngspice import SimulationError, StepStop  # noqa: E402
from benches.ngspice import run as run_ngspice  # noqa: E402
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
POWER_CLOCKS = 16
CHECK_CLOCKS = 16
OFFSET_SETTLE = 3e-6
OFFSET_CLOCKS = 24
OFFSET_LOADS = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "selp", "selpb", "seln", "selnb", "x1", "v1",
                "x2", "v2", "vin", "vcm", "vrefp", "vrefn", "ib1", "ib2", "rst", "rstb", "clka"]
# ngspice stops now and then with "timestep too small" at a clock edge or as PD falls, depending on the sequence
# of steps. The first attempt runs at the smaller TMAX and tighter reltol that have carried every stopped run
# through, since a stop late in the run costs a whole second run. A stopped run is made once more with the
# looser settings, which take another sequence of steps through the same circuit.
ATTEMPTS = ((5e-9, 1e-4), (10e-9, 2e-4))
OPTIONS = "reltol=2e-4"
# Any XSPICE device makes ngspice cut trtol from its default of 7 to 1 for the whole circuit, which nearly doubles
# the time points. The bridges' outputs are ramps placed by their own breakpoints and need no truncation-error
# control, so the co-simulated deck keeps the trtol that the transistor deck runs at.
XSPICE_TRTOL = 7
RAMP = 100e-9
# the last four are the comparator's clock, inputs and decision, for measure.comparator
SAVED = ["v(dout)", "v(ready)", "v(vin)", "v(vcm)", "v(xdut.xcore.ib1)", "v(xdut.xcore.v1)", "i(vdda)", "i(vddd)",
         "v(xdut.xcore.p1)", "v(xdut.xcore.v2)", "v(xdut.xcore.vcm_comp)", "v(xdut.xcore.d)"]


@dataclass
class Setting:
    folder: Path
    header: str
    netlist: str
    vdd: float
    vddd: float
    sequencer: str


def rising(k):
    return PERIOD / 2 + k * PERIOD


def pd_fall():
    """pd crosses half its swing 1 ns after the clock does, the worst alignment for the sequence."""
    return rising(PD_EDGE) + 1.5e-9


def sine(start):
    return f"sin({VCM} {HALF_SCALE} 10k {start:.12g})"


def logic_sources():
    """CLK and PD from 1.2 V logic through 100 ohm. PD is high before VDDD rises, as the macro requires."""
    half = PERIOD / 2
    return f"""vclks clks 0 pulse(0 {{vddd}} {half:.12g} 1n 1n {half - 1e-9:.12g} {PERIOD:.12g})
rclk clks clk 100
vpds pds 0 pwl(0 0 1n {{vddd}} {pd_fall() - 0.5e-9:.12g} {{vddd}} {pd_fall() + 0.5e-9:.12g} 0)
rpd pds pd 100
"""


def sequencer_lines(setting, folder):
    """The sequencer as its standard-cell transistors, or as its gate netlist in Icarus behind bridges."""
    if setting.sequencer == "transistors":
        return f'.include "{ROOT}/build/dsm_seq.spice"\n'
    vvp = compile_sequencer(folder)
    cards = bridge_cards(os.environ["SIGNOFF_PROCESS"], setting.vddd, vvp.name)
    return cards + f'.include "{ROOT}/top/dsm_seq_cosim.spice"\n'


def supplies_and_inputs(vin):
    return f"""* supplies ramp from a defined power-down state, so the run needs no operating point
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
"""


def deck(setting, sequencer, stop, vin, tmax, reltol):
    control = f"set xtrtol={XSPICE_TRTOL}\n" if setting.sequencer == "cosim" else ""
    return f"""* vineyard-sigma whole macro
.include "{setting.header}"
.include "{setting.netlist}"
{sequencer}.include "{ROOT}/top/dsm_core.spice"
.include "{ROOT}/top/dsm_top.spice"

{supplies_and_inputs(vin)}
* clock and power-down
{logic_sources()}
xdut vdda vddd 0 vin vcm vrefp vrefn clk pd dout ready dsm_top
cdout dout 0 20f
cready ready 0 20f

.option reltol={reltol:g}
.save {" ".join(SAVED)}
.tran 1n {stop:.12g} 0 {tmax:.12g} uic
.control
{control}run
wrdata macro.txt {" ".join(SAVED)}
.endc
.end
"""


def cpu_since(before):
    """CPU seconds of the child processes since the os.times() reading before."""
    after = os.times()
    return after.children_user + after.children_system - before.children_user - before.children_system


def simulate(setting, stop, vin, attempts=ATTEMPTS, folder=None):
    """Times, saved waves and CPU seconds of all attempts. Any failure but a step-size stop ends the run."""
    folder = folder or setting.folder
    folder.mkdir(exist_ok=True)
    before = os.times()
    sequencer = sequencer_lines(setting, folder)
    for attempt, (tmax, reltol) in enumerate(attempts, 1):
        (folder / "macro.txt").unlink(missing_ok=True)
        try:
            run_ngspice(folder, f"macro_{attempt}", deck(setting, sequencer, stop, vin, tmax, reltol))
            break
        except StepStop:
            if attempt == len(attempts):
                raise
            print(f"attempt {attempt} with TMAX {tmax:g} and reltol {reltol:g} stopped at the step-size limit, "
                  f"see macro_{attempt}.log")
    cpu = cpu_since(before)
    table = read_columns(folder / "macro.txt", 2 * len(SAVED), minimum_rows=100)
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(SAVED)}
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


def wake_up(times, waves, falls, start):
    """Settling of the bias node and of v1 at the end of each phase 1 after pd falls, against their values at READY."""
    ready_time = falls[start] - PERIOD / 2
    window = (times >= pd_fall()) & (times <= ready_time)
    bias = waves["v(xdut.xcore.ib1)"]
    bias_us = settle_time(times[window], bias[window], at(times, bias, ready_time), 0.01, pd_fall()) * 1e6
    phase_ends = falls[(falls > pd_fall()) & (falls < ready_time)]
    v1_ends = at(times, waves["v(xdut.xcore.v1)"], phase_ends)
    ota1_us = settle_time(phase_ends, v1_ends, v1_ends[-1], 0.01, pd_fall()) * 1e6
    return ready_time, bias_us, ota1_us


def mean_current(times, current, begin, end):
    span = (times >= begin) & (times <= end)
    return abs(np.trapezoid(current[span], times[span])) / (times[span][-1] - times[span][0])


def sequencer_current(setting, bits, start):
    """VDDD current of the sequencer's standard cells while converting, and the CPU seconds of its deck.

    The deck drives the gate netlist with the run's own CLK and PD, and d_lv with the run's decisions, each taken
    5 ns after the rising CLK edge that made it, as the comparator and ls_dn deliver it. Its charge over
    POWER_CLOCKS clocks after READY gives the current for the whole sine.
    """
    folder = setting.folder / "sequencer"
    folder.mkdir(exist_ok=True)
    ready_time = rising(PD_EDGE + start)
    points, level = ["0 0"], 0.0
    for k, bit in enumerate(bits[start:start + POWER_CLOCKS + 1]):
        edge = ready_time + k * PERIOD + 5e-9
        points.append(f"{edge:.12g} {level:.4g} {edge + 1e-9:.12g} {bit * setting.vddd:.4g}")
        level = bit * setting.vddd
    window = (ready_time, ready_time + POWER_CLOCKS * PERIOD)
    text = f"""* dsm_seq on its standard cells while converting
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/build/dsm_seq.spice"

vddd vddd 0 pwl(0 0 {RAMP:.12g} {{vddd}})
{logic_sources()}vds ds 0 pwl({" ".join(points)})
rd ds d_lv 100
xseq vddd 0 clk pd d_lv clka_lv pda_lv rsta_lv ready dout dsm_seq

* route and the shifters' input inverters on the level-shifted outputs, route and bench on the pins
cclka clka_lv 0 23f
cpda pda_lv 0 23f
crsta rsta_lv 0 23f
cready ready 0 40f
cdout dout 0 40f

.option {OPTIONS}
.save i(vddd)
.tran 1n {window[1] + PERIOD / 4:.12g} 0 10n uic
.control
run
meas tran charge integ i(vddd) from={window[0]:.12g} to={window[1]:.12g}
let current_ua = abs(charge)/{window[1] - window[0]:.12g}*1e6
echo "current_ua = $&current_ua"
.endc
.end
"""
    before = os.times()
    log = run_ngspice(folder, "sequencer", text)
    cpu = cpu_since(before)
    found = re.search(r"current_ua = ([-+\d.eE]+)", log)
    if not found:
        raise RecordError(f"no current in {folder}/sequencer.log")
    return float(found[1]), cpu


def effective_offset(setting, a1):
    """Input-referred offset of int1_sc with ota1: the drift of v1 a clock with VIN at VCM and decisions alternating.

    The core around the first integrator is that of dsm_core with the comparator taken out and its decisions
    driven instead, changing 5 ns after each rising edge of the analog clock as the comparator's do. The
    integrators leave reset after OFFSET_SETTLE, and v1 is read at the end of each phase 1 over OFFSET_CLOCKS
    clocks, an even count, so that the reference steps cancel.
    """
    folder = setting.folder / "offset"
    folder.mkdir(exist_ok=True)
    half = PERIOD / 2
    release = RAMP + OFFSET_SETTLE
    first = int(np.ceil((release - half) / PERIOD)) + 2
    ends = rising(np.arange(first, first + OFFSET_CLOCKS + 1)) + half
    stop = ends[-1] + PERIOD / 4
    text = f"""* first integrator's effective offset
.include "{setting.header}"
.include "{setting.netlist}"

{supplies_and_inputs(VCM)}
* logic clock, power-down released, reset until the bias has settled
vclks clks 0 pulse(0 {{vddd}} {half:.12g} 1n 1n {half - 1e-9:.12g} {PERIOD:.12g})
rclk clks clk_lv 100
vpda pda 0 0
vpdab pdab 0 pwl(0 0 {RAMP:.12g} {{vdd}})
vrst rst 0 pwl(0 0 {RAMP:.12g} {{vdd}} {release:.12g} {{vdd}} {release + 1e-9:.12g} 0)
vrstb rstb 0 pwl(0 0 {release:.12g} 0 {release + 1e-9:.12g} {{vdd}})

* decisions alternating, 5 ns after each rising edge
vd dv 0 pulse(0 {{vdd}} {half + 6e-9:.12g} 1n 1n {PERIOD - 1e-9:.12g} {2 * PERIOD:.12g})
vdb dbv 0 pulse({{vdd}} 0 {half + 6e-9:.12g} 1n 1n {PERIOD - 1e-9:.12g} {2 * PERIOD:.12g})
rd dv d 100
rdb dbv db 100

xlsclk vddd vdda 0 clk_lv clka clkab ls_up_clk
xbias vdda 0 pda pdab ib1 ib2 bias
xota1 vdda 0 vcm x1 v1 ib1 pda pdab ota1
xota2 vdda 0 vcm x2 v2 ib2 pda pdab ota2
xint1 vdda 0 vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb int1_sc
xint2 vdda 0 v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb int2_sc
xclk vdda 0 clka d db p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb clkgen

* the comparator's inputs and clock, and the wire loads of dsm_core
ccomp_p1 p1 0 5f
ccomp_v2 v2 0 5f
{core_wire_loads(OFFSET_LOADS)}
.option {OPTIONS}
.save v(v1) v(vcm)
.tran 1n {stop:.12g} 0 10n uic
.control
run
wrdata offset.txt v(v1) v(vcm)
.endc
.end
"""
    before = os.times()
    run_ngspice(folder, "offset", text)
    cpu = cpu_since(before)
    table = read_columns(folder / "offset.txt", 4, minimum_rows=100)
    v1 = at(table[:, 0], table[:, 1] - table[:, 3], ends)
    drift = (v1[-1] - v1[0]) / OFFSET_CLOCKS
    return drift / a1, cpu


def fitted_offset(v1, inputs, decisions, a1):
    """The offset that the transistor record itself shows, for comparison: mean of dv1/a1 - (u - y Vref)."""
    return float(np.mean(np.diff(v1) / a1 - (inputs[:-1] - decisions[:-1] * 2 * HALF_SCALE)))


def agreement(setting, times, waves, falls, bits, start):
    """swing_error_pct: the model's first integrator replayed on this run's inputs and decisions, from v1 at READY."""
    parameters = first_integrator_parameters(setting.header, setting.netlist, setting.folder / "blocks")
    a1 = parameters["cs1_pf"] / parameters["ci1_pf"]
    offset, offset_cpu = effective_offset(setting, a1)

    ends = falls[start:start + SINE_CLOCKS]
    vcm = at(times, waves["v(vcm)"], ends)
    v1 = at(times, waves["v(xdut.xcore.v1)"], ends) - vcm
    inputs = at(times, waves["v(vin)"], ends) - vcm
    decisions = 2 * bits[start:start + SINE_CLOCKS] - 1
    if len(ends) != SINE_CLOCKS or len(decisions) != SINE_CLOCKS:
        raise RecordError("the run holds fewer than the sine's clocks after READY")
    replayed = replay_first_integrator(setting.folder / "replay", inputs[:-1], decisions[:-1], v1[0], parameters,
                                       offset)
    return {"swing_error_pct": swing_error_pct(v1, replayed), "swing1_model_v": float(np.max(np.abs(replayed))),
            "effective_offset_mv": offset * 1e3, "fitted_offset_mv": fitted_offset(v1, inputs, decisions, a1) * 1e3,
            "offset_cpu_s": offset_cpu, "replay_a1": a1}


def modulator(setting):
    ready_edge = rising(PD_EDGE + RESET_CLOCKS)
    record = SINE_CLOCKS + FILTER_CLOCKS
    stop = ready_edge + (record + 1) * PERIOD
    times, waves, cpu, attempts = simulate(setting, stop, sine(ready_edge))

    falls, bits, ready, start = sampled_bits(times, waves["v(dout)"], waves["v(ready)"], setting.vddd)
    tone = tone_dbfs(bits, ready, start)
    ready_time, bias_us, ota1_us = wake_up(times, waves, falls, start)

    # swing of v1 over the sine
    sine_ends = falls[start:start + SINE_CLOCKS]
    swing = np.max(np.abs(at(times, waves["v(xdut.xcore.v1)"], sine_ends) - at(times, waves["v(vcm)"], sine_ends)))

    # power over the sine
    end = ready_time + SINE_CLOCKS * PERIOD
    current_a = mean_current(times, waves["i(vdda)"], ready_time, end)
    current_d = mean_current(times, waves["i(vddd)"], ready_time, end)
    figures = {"tone_dbfs": tone, "bias_us": bias_us, "ota1_us": ota1_us, "swing1_v": swing,
               "ivdda_ua": current_a * 1e6, "ivddd_ua": current_d * 1e6,
               "core_power_mw": (current_a * setting.vdd + current_d * setting.vddd) * 1e3,
               "cpu_s": cpu, "attempts": attempts}
    figures.update(agreement(setting, times, waves, falls, bits, start))

    # The co-simulated sequencer draws nothing, so its own current comes from a short transistor deck at tt,
    # where the active power row binds.
    if setting.sequencer == "transistors":
        figures["power_mw"] = figures["core_power_mw"]
    elif os.environ.get("SIGNOFF_CORNER") == "tt":
        sequencer_ua, sequencer_cpu = sequencer_current(setting, bits, start)
        figures["sequencer_ua"] = sequencer_ua
        figures["sequencer_cpu_s"] = sequencer_cpu
        figures["power_mw"] = figures["core_power_mw"] + sequencer_ua * setting.vddd * 1e-3
    print_figures(figures)


def timing(setting, clocks):
    stop = pd_fall() + clocks * PERIOD
    times, _, cpu, attempts = simulate(setting, stop, sine(stop), ATTEMPTS[:1])
    simulated = stop / PERIOD
    print_figures({"clocks": simulated, "points_per_clock": len(times) / simulated, "cpu_s_per_clock": cpu / simulated,
                   "cpu_s": cpu, "attempts": attempts})


def dc_error(setting, vin_fs):
    """Input-referred error of the sinc2-weighted density of ones at a DC input."""
    level = vin_fs * 2 * HALF_SCALE
    stop = rising(PD_EDGE + RESET_CLOCKS) + (DC_CLOCKS + FILTER_CLOCKS + 1) * PERIOD
    times, waves, _, attempts = simulate(setting, stop, f"{VCM + level:.12g}")
    falls, bits, ready, start = sampled_bits(times, waves["v(dout)"], waves["v(ready)"], setting.vddd)
    error = dc_input(bits, ready, start, DC_CLOCKS) - level
    print_figures({"error_mv": abs(error) * 1e3, "attempts": attempts})


def cross_check(setting):
    """The same wake-up and CHECK_CLOCKS clocks of the sine with the sequencer on transistors and co-simulated."""
    ready_edge = rising(PD_EDGE + RESET_CLOCKS)
    stop = ready_edge + (CHECK_CLOCKS + 1) * PERIOD
    results = {}
    for sequencer in ("transistors", "cosim"):
        run = Setting(**{**setting.__dict__, "sequencer": sequencer})
        times, waves, cpu, _ = simulate(run, stop, sine(ready_edge), folder=setting.folder / sequencer)
        falls, bits, ready, start = sampled_bits(times, waves["v(dout)"], waves["v(ready)"], setting.vddd)
        half = setting.vddd / 2
        crossing = times[np.nonzero(waves["v(ready)"] > half)[0][0]]
        ready_time, bias_us, ota1_us = wake_up(times, waves, falls, start)
        results[sequencer] = {"ready_ns": crossing * 1e9, "bias_us": bias_us, "ota1_us": ota1_us,
                              "bits": bits[start:start + CHECK_CLOCKS], "cpu_s": cpu}
    transistors, cosim = results["transistors"], results["cosim"]
    if len(transistors["bits"]) != CHECK_CLOCKS or len(cosim["bits"]) != CHECK_CLOCKS:
        raise RecordError("a run holds fewer bits after READY than the check needs")
    figures = {}
    for name in ("ready_ns", "bias_us", "ota1_us", "cpu_s"):
        figures[f"{name}_transistors"] = transistors[name]
        figures[f"{name}_cosim"] = cosim[name]
    figures["ready_shift_ns"] = cosim["ready_ns"] - transistors["ready_ns"]
    figures["bits_differing"] = int(np.sum(transistors["bits"] != cosim["bits"]))
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["modulator", "timing", "dc", "crosscheck"])
    parser.add_argument("--clocks", type=int, default=20)
    parser.add_argument("--sequencer", choices=["cosim", "transistors"], default="cosim")
    arguments = parser.parse_args(argv)
    environment = os.environ
    setting = Setting(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                      float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDDD"]), arguments.sequencer)
    started = time.time()
    try:
        if arguments.run == "modulator":
            modulator(setting)
        elif arguments.run == "dc":
            dc_error(setting, float(environment["SIGNOFF_VIN_FS"]))
        elif arguments.run == "crosscheck":
            cross_check(setting)
        else:
            timing(setting, arguments.clocks)
    except SimulationError as error:
        raise SystemExit(str(error))
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
