"""Block figures of the behavioural model, simulated at the corner of a sign-off header."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from measure.loop import loop_figures, response  # noqa: E402
from measure.records import RecordError, print_figures, read_columns  # noqa: E402

PERIOD = 1 / 2.56e6
CLOCK_START = 10e-9
VCM = 1.5
BAND = (2.56e6 / 74240, 10e3)
BOLTZMANN = 1.380649e-23
CORE = ROOT / "top" / "dsm_core.spice"

# The slew run takes VIN to VCM -/+ 1.25 V against VREFP and VREFN, so the bottom plate of Cs1 steps by 2.0 V and
# v1 by about 0.5 V. That is beyond the 0.375 V of a full-scale input, so the OTA slews over more of the step.
SLEW_SWING = 1.25
TRANSIENT_CLOCKS = 2
TRANSIENT_STEP = 2e-9
MINIMUM_STEP = 0.3
PHASE_LOADS = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "selp", "selpb", "seln", "selnb", "clka", "vin",
               "vcm", "vrefp", "vrefn"]

NOISE_POINTS_PER_DECADE = 20
FLICKER_EXPONENTS = np.arange(0.7, 1.4, 0.001)
FIT_TOLERANCE = 0.1
RPPD_TOLERANCE = 0.2


class BlockError(RuntimeError):
    """A simulation or a measurement of the block figures that did not give its result."""


class NetlistError(ValueError):
    """A netlist whose capacitors or resistors cannot be read."""


# netlist reading

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
GROUND = {"vss", "0"}


def spice_number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE[found[2].lower()] if found[2] else 1.0
    return float(found[1]) * scale


def logical_lines(text):
    """Cards with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Cards of the one .subckt NAME of the netlist."""
    bodies, body = [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise NetlistError(f".subckt inside .subckt {name}")
            if len(words) > 1 and words[1].lower() == name.lower():
                body = []
        elif keyword == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    if not bodies:
        raise NetlistError(f"no .subckt {name} in the netlist")
    if len(bodies) > 1:
        raise NetlistError(f".subckt {name} is defined {len(bodies)} times")
    return bodies[0]


@dataclass(frozen=True)
class Unit:
    name: str
    nodes: tuple
    w: float
    l: float

    @property
    def dummy(self):
        return all(node.lower() in GROUND for node in self.nodes)

    def joins(self, *nodes):
        return {node.lower() for node in self.nodes} == {node.lower() for node in nodes}

    def touches(self, node):
        return node.lower() in (each.lower() for each in self.nodes)


def split_card(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return positional, parameters


def mim_units(cards):
    """Every cap_cmim instance of a subcircuit's cards."""
    units = []
    for line in cards:
        positional, parameters = split_card(line)
        if not positional[0].lower().startswith("x") or positional[-1].lower() != "cap_cmim":
            continue
        if len(positional) != 4:
            raise NetlistError(f"cap_cmim with {len(positional) - 2} nodes: {line!r}")
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"cap_cmim without w and l: {line!r}")
        if "m" in parameters and spice_number(parameters["m"]) != 1:
            raise NetlistError(f"cap_cmim with m other than 1: {line!r}")
        # sizes rounded to 1 pm, so that 18.26u and 1.826e-05 are one size
        width, length = (round(spice_number(parameters[key]), 12) for key in ("w", "l"))
        units.append(Unit(positional[0], tuple(positional[1:3]), width, length))
    return units


def parasitic_capacitance(cards, node):
    """Sum of the C elements on a node, in farads, and their count."""
    total, count = 0.0, 0
    for line in cards:
        positional, parameters = split_card(line)
        if not positional[0].lower().startswith("c"):
            continue
        if len(positional) < 3:
            raise NetlistError(f"capacitor with fewer than two nodes: {line!r}")
        if node.lower() not in (positional[1].lower(), positional[2].lower()):
            continue
        if len(positional) >= 4:
            value = spice_number(positional[3])
        elif "c" in parameters:
            value = spice_number(parameters["c"])
        else:
            raise NetlistError(f"capacitor without a value: {line!r}")
        total += value
        count += 1
    return total, count


def bias_resistor(text):
    """Instance parameters of the first rppd of the bias cell, as written."""
    for line in subcircuit(text, "bias"):
        positional, parameters = split_card(line)
        if positional[0].lower().startswith("x") and positional[-1].lower() == "rppd":
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"rppd without w and l: {line!r}")
            return " ".join(f"{key}={parameters[key]}" for key in ("w", "l", "b") if key in parameters)
    raise NetlistError("the bias cell holds no rppd")


def int1_groups(units):
    """Cs1 and Ci1 units of int1_sc. Dummies (VSS on both plates) are left out."""
    live = [unit for unit in units if not unit.dummy]
    ci1 = [unit for unit in live if unit.joins("x1", "v1")]
    cs1 = [unit for unit in live if not unit.joins("x1", "v1")]
    if not ci1:
        raise NetlistError("int1_sc holds no cap_cmim between x1 and v1")
    if not cs1:
        raise NetlistError("int1_sc holds no sampling cap_cmim")
    pairs = {frozenset(node.lower() for node in unit.nodes) for unit in cs1}
    if len(pairs) != 1:
        raise NetlistError(f"the Cs1 units of int1_sc do not share one pair of nodes: {sorted(map(sorted, pairs))}")
    if pairs.pop() & (GROUND | {"x1", "v1"}):
        raise NetlistError("a Cs1 unit of int1_sc is tied to VSS, x1 or v1")
    return {"cs1": cs1, "ci1": ci1}


def int2_groups(units):
    """Cs2, Cr2 and Ci2 units of int2_sc, by their nodes as in cells/int2_sc.spice."""
    groups = {"cs2": [], "cr2": [], "ci2": []}
    for unit in units:
        if unit.dummy:
            continue
        if unit.joins("x2", "v2"):
            groups["ci2"].append(unit)
        elif unit.touches("bots") and not unit.touches("botr"):
            groups["cs2"].append(unit)
        elif unit.touches("botr") and not unit.touches("bots"):
            groups["cr2"].append(unit)
        else:
            raise NetlistError(f"cap_cmim {unit.name} of int2_sc between {unit.nodes} fits no group")
    for name, members in groups.items():
        if not members:
            raise NetlistError(f"int2_sc holds no {name} unit")
    return groups


def capacitor_groups(text):
    """Units of each integrator capacitor, and the extracted capacitance on x1 in farads (None if there is none)."""
    int1 = subcircuit(text, "int1_sc")
    groups = int1_groups(mim_units(int1))
    groups.update(int2_groups(mim_units(subcircuit(text, "int2_sc"))))
    cx1, count = parasitic_capacitance(int1, "x1")
    return groups, (cx1 if count else None)


# simulation

def run_deck(folder, name, text):
    """Runs one deck in folder/name and returns that folder and the log. Any error or stop raises."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    return where, ngspice.run(where, name, text)


def core_wire_loads(nodes):
    """dsm_core's estimated wire loads on the given nodes, as capacitors to ground, read from top/dsm_core.spice."""
    loads = {}
    for line in CORE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw_"):
            loads[words[1]] = f"{words[0]} {words[1]} 0 {words[3]}"
    missing = [node for node in nodes if node not in loads]
    if missing:
        raise NetlistError(f"{CORE} has no wire load on {', '.join(missing)}")
    return "".join(f"{loads[node]}\n" for node in nodes)


def deck(title, includes, body, control):
    lines = "".join(f'.include "{path}"\n' for path in includes)
    return f"""* {title}
{lines}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def loop_circuit(amplifier, load):
    """The amplifier in the RC loop-closing arrangement of benches/ota1_ac.sp and ota2_ac.sp.

    The bench resistors are noiseless, so a .noise run of it holds the amplifier and the bias cell alone.
    """
    if amplifier == "ota1":
        ports, spare = "ib ibspare", "w=14u l=2u ng=2"
    else:
        ports, spare = "ibspare ib", "w=28u l=2u ng=2"
    return f"""vdda vdda 0 {{vdd}}
vcm cm 0 dc {VCM} ac 1
rcm cm inp 100 noisy=0
vpda pdadrv 0 0
rpda pdadrv pda 100 noisy=0
vpdab pdabdrv 0 {{vdd}}
rpdab pdabdrv pdab 100 noisy=0

* bias cell, its other output into a copy of the other amplifier's mirror diode
xbias vdda 0 pda pdab {ports} bias
xspare ibspare ibspare vdda vdda sg13_hv_pmos {spare}

xdut vdda 0 inp inn out ib pda pdab {amplifier}
rloop out inn 10meg noisy=0
cloop inn 0 10u
cload out 0 {load}
"""


def open_loop(header, netlist, folder, amplifier, load):
    text = deck(f"{amplifier} open-loop response, rc loop-closing method", [header, netlist],
                loop_circuit(amplifier, load), "save v(out)\nac dec 20 1 1g\nwrdata loop.txt v(out)")
    where, _ = run_deck(folder, f"{amplifier}_ac", text)
    figures = loop_figures(*response(where / "loop.txt"))
    return {f"{amplifier}_gain_db": figures["gain_db"], f"{amplifier}_ugf_mhz": figures["ugf_mhz"]}


def solver_and_temperature(log, where):
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise BlockError(f"{where}: the noise run did not use the Sparse solver")
    found = re.search(r"Doing analysis at TEMP = ([-+\d.eE]+)", log)
    if not found:
        raise BlockError(f"{where}: the log gives no simulation temperature")
    return float(found[1])


def rppd_noise(header, netlist, folder):
    """Noise density of a lone rppd of the bias cell's size over 4kTR at the run's temperature."""
    size = bias_resistor(Path(netlist).read_text())
    text = deck("rppd thermal noise", [header], f"""xr a 0 0 rppd {size}
iin 0 a dc 0 ac 1

* KLU breaks .noise
.option sparse
""", """noise v(a) iin lin 1 10k 10k
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 1 10k 10k
wrdata impedance.txt v(a)""")
    where, log = run_deck(folder, "rppd_noise", text)
    kelvin = solver_and_temperature(log, where) + 273.15
    density = read_columns(where / "noise.txt", 2, minimum_rows=1)[0, 1]
    resistance = read_columns(where / "impedance.txt", 3, minimum_rows=1)[0, 1]
    if resistance <= 0:
        raise BlockError(f"{where}: rppd reads {resistance} ohm")
    ratio = density**2 / (4 * BOLTZMANN * kelvin * resistance)
    if abs(ratio - 1) > RPPD_TOLERANCE:
        raise BlockError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise misses the resistors")
    return ratio


def noise_fit(frequency, density, low, high):
    """W, K and the exponent of S(f) = W^2 + K/f^a, least squares in relative error between low and high."""
    window = (frequency >= low) & (frequency <= high)
    if window.sum() < 10:
        raise BlockError(f"only {window.sum()} noise points between {low:.4g} Hz and {high:.4g} Hz")
    spectrum = density[window] ** 2
    best = None
    for exponent in FLICKER_EXPONENTS:
        basis = np.column_stack([np.ones(window.sum()), (1e3 / frequency[window]) ** exponent]) / spectrum[:, None]
        terms = np.linalg.lstsq(basis, np.ones(window.sum()), rcond=None)[0]
        error = np.max(np.abs(basis @ terms - 1))
        if terms.min() > 0 and (best is None or error < best[0]):
            best = (error, exponent, terms)
    if best is None:
        raise BlockError("no fit of white and flicker noise with both terms positive")
    error, exponent, (white, flicker) = best
    if error > FIT_TOLERANCE:
        raise BlockError(f"the noise fit misses the spectrum by {error:.1%}")
    if exponent in (FLICKER_EXPONENTS[0], FLICKER_EXPONENTS[-1]):
        raise BlockError(f"the flicker exponent {exponent:.3f} lies on the edge of its search")
    return math.sqrt(white), flicker * 1e3**exponent, exponent


def ota1_noise(header, netlist, folder):
    """Input-referred white density and in-band flicker of OTA1 in the loop-closing arrangement."""
    text = deck("ota1 input-referred noise, rc loop-closing method", [header, netlist],
                loop_circuit("ota1", "3p") + "\n* KLU breaks .noise\n.option sparse\n",
                f"""noise v(out) vcm dec {NOISE_POINTS_PER_DECADE} 1 1g
setplot noise1
wrdata noise.txt inoise_spectrum""")
    where, log = run_deck(folder, "ota1_noise", text)
    temperature = solver_and_temperature(log, where)
    rows = read_columns(where / "noise.txt", 2, minimum_rows=8 * NOISE_POINTS_PER_DECADE)
    frequency, density = rows[:, 0], rows[:, 1]

    # The fit runs from the band's lower edge to the minimum of the spectrum, above which the second stage adds.
    # The kit's flicker slope is not exactly 1/f, so its exponent is fitted too.
    top = frequency[np.argmin(density)]
    if top < 10 * BAND[1]:
        raise BlockError(f"the input noise has its minimum at {top:.4g} Hz, too close to the band")
    white, flicker, exponent = noise_fit(frequency, density, BAND[0], top)
    if abs(exponent - 1) < 1e-9:
        band_power = flicker * math.log(BAND[1] / BAND[0])
    else:
        band_power = flicker * (BAND[0] ** (1 - exponent) - BAND[1] ** (1 - exponent)) / (exponent - 1)
    (where / "white.txt").write_text("".join(f"{f:.6e} {max(d * d - flicker / f ** exponent, 0.0):.6e}\n"
                                             for f, d in zip(frequency, density)))
    return {"ota1_white_nv": white * 1e9, "ota1_flicker_uv": math.sqrt(band_power) * 1e6,
            "ota1_flicker_exponent": exponent, "ota1_noise_temp_c": temperature}


def folded_white(folder, feedback, ugf_hz):
    """The density that, over the integrator's noise bandwidth (pi/2) beta UGF, gives the sampled variance of the
    non-flicker part of OTA1's input noise, which rises above a few MHz where the second stage adds.

    The spectrum less its fitted flicker is weighted by a single pole at beta UGF, the closed loop's corner while
    integrating, and integrated over the whole .noise run.
    """
    rows = read_columns(folder / "ota1_noise" / "white.txt", 2, minimum_rows=8 * NOISE_POINTS_PER_DECADE)
    frequency, power = rows[:, 0], rows[:, 1]
    corner = feedback * ugf_hz
    if frequency[-1] < 20 * corner:
        raise BlockError(f"the noise run ends at {frequency[-1]:.4g} Hz, under 20 times the loop's corner")
    weighted = power / (1 + (frequency / corner) ** 2)
    variance = np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))
    return math.sqrt(variance / (math.pi / 2 * corner))


def mim_values(header, netlist, sizes, folder):
    """Capacitance of one cap_cmim of each size at the header's corner, from I = j w C V."""
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"v{index} n{index} 0 dc 0 ac 1")
        lines.append(f"xc{index} n{index} 0 cap_cmim w={width:.6g} l={length:.6g}")
    currents = " ".join(f"i(v{index})" for index in range(len(sizes)))
    text = deck("cap_cmim values", [header, netlist], "\n".join(lines) + "\n",
                f"ac lin 1 1meg 1meg\nwrdata current.txt {currents}")
    where, _ = run_deck(folder, "mim_values", text)
    row = read_columns(where / "current.txt", 3 * len(sizes), minimum_rows=1)[0]
    values = {}
    for index, size in enumerate(sizes):
        frequency, imaginary = row[3 * index], row[3 * index + 2]
        values[size] = abs(imaginary) / (2 * math.pi * frequency)
    return values


def capacitors(header, netlist, folder):
    groups, cx1 = capacitor_groups(Path(netlist).read_text())
    sizes = sorted({(unit.w, unit.l) for members in groups.values() for unit in members})
    values = mim_values(header, netlist, sizes, folder)
    figures = {f"{name}_pf": sum(values[(unit.w, unit.l)] for unit in members) * 1e12
               for name, members in groups.items()}
    if cx1 is None:
        print("note: the netlist's int1_sc has no C element on x1, so cx1_pf is 0", file=sys.stderr)
    figures["cx1_pf"] = (cx1 or 0.0) * 1e12
    return figures


def phase_circuit():
    """Logic clock through ls_up_clk into clkgen, loaded as in benches/int1_charge.sp.

    The decision alternates, so phase 2 of even clocks selects VREFP.
    """
    return f""".param tper={PERIOD:.12g} tclk={CLOCK_START:.12g} tshift=1n

vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}

* references through their source impedance
vcmsrc cmv 0 {VCM}
rcm cmv vcm 100
vrefpsrc refpv 0 {VCM + 0.75}
rrefp refpv vrefp 100
vrefnsrc refnv 0 {VCM - 0.75}
rrefn refnv vrefn 100

* logic clock, 50 % duty at the half-swing points
vclk clkv 0 pulse(0 {{vddd}} {{tclk}} 1n 1n {{tper/2-1n}} {{tper}})
rclk clkv clk_lv 100

* decision alternating every clock, 5 ns after each rising clka edge
vd dv 0 pulse(0 {{vdd}} {{tclk+tshift+5n}} 1n 1n {{tper-1n}} {{2*tper}})
vdb dbv 0 pulse({{vdd}} 0 {{tclk+tshift+5n}} 1n 1n {{tper-1n}} {{2*tper}})
rd dv d 100
rdb dbv db 100

xls vddd vdda 0 clk_lv clka clkab ls_up_clk
xclk vdda 0 clka d db p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb clkgen

* second integrator, its nodes held at vcm
vx2 x2 0 {VCM}
vv2 v2 0 {VCM}
vrst2 rst2 0 0
vrstb2 rstb2 0 {{vdd}}
xint2 vdda 0 v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst2 rstb2 int2_sc

* comparator clock input and estimated routes of the analog core
ccomp p1 0 5f
{core_wire_loads(PHASE_LOADS)}
* clock-low state as the starting guess
.nodeset v(clka)=0 v(xls.na)={{vdd}} v(xls.nb)=0 v(xclk.ckb)={{vdd}} v(xclk.n1)=0 v(xclk.n2)={{vdd}}
.nodeset v(p1)=0 v(p1d)=0 v(p2)={{vdd}} v(p2d)={{vdd}}
"""


def stop_time():
    """The end of phase 2 of the last clock, with a margin for p2 to fall."""
    return CLOCK_START + TRANSIENT_CLOCKS * PERIOD + 20e-9


def crossings(times, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def high_times(times, wave, level, begin):
    """High times of every pulse of a wave that rises after begin and falls before its end."""
    rises = crossings(times, wave, level, True)
    falls = crossings(times, wave, level, False)
    widths = []
    for rise in rises[rises > begin]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def phase_times(header, netlist, folder):
    """High time of p1 and p2 at VDDA/2, the least over the clocks of the run."""
    body = phase_circuit() + f"""
* first integrator with its summing node and output held, out of reset
vinsrc vin 0 {VCM}
vx1 x1 0 {VCM}
vv1 v1 0 {VCM}
vrst rst 0 0
vrstb rstb 0 {{vdd}}
xint1 vdda 0 vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb int1_sc
"""
    control = f"""save vdda p1 p2
tran 0.1n {stop_time():.12g} 0 {TRANSIENT_STEP:.12g}
wrdata phases.txt v(vdda) v(p1) v(p2)"""
    where, _ = run_deck(folder, "phase_times", deck("phase high times, clock through ls_up_clk", [header, netlist],
                                                     body, control))
    rows = read_columns(where / "phases.txt", 6, minimum_rows=100)
    times, supply = rows[:, 0], rows[:, 1]
    figures = {}
    for name, column in (("p1", 3), ("p2", 5)):
        widths = high_times(times, rows[:, column], 0.5 * supply.mean(), CLOCK_START)
        if widths.size != TRANSIENT_CLOCKS:
            raise BlockError(f"{where}: {widths.size} whole pulses of {name}")
        figures[f"{name}_ns"] = widths.min() * 1e9
    return figures


def slew_rates(times, v1, p2, level, begin):
    """Rising and falling slew of v1 in each phase 2 after begin, between 20 % and 80 % of its step."""
    rises = crossings(times, p2, level, True)
    falls = crossings(times, p2, level, False)
    slopes = {True: [], False: []}
    for start in rises[rises > begin]:
        later = falls[falls > start]
        if not later.size:
            continue
        end = later[0]
        first, last = np.interp([start, end], times, v1)
        step = last - first
        if abs(step) < MINIMUM_STEP:
            raise BlockError(f"v1 steps by only {step * 1e3:.0f} mV in the phase 2 at {start * 1e9:.1f} ns")
        window = (times >= start) & (times <= end)
        low = crossings(times[window], v1[window], first + 0.2 * step, step > 0)
        high = crossings(times[window], v1[window], first + 0.8 * step, step > 0)
        if not low.size or not high.size or high[0] <= low[0]:
            raise BlockError(f"v1 does not pass 20 % and 80 % of its step in the phase 2 at {start * 1e9:.1f} ns")
        slopes[step > 0].append(0.6 * abs(step) / (high[0] - low[0]))
    return slopes


def ota1_slew(header, netlist, folder):
    """Slowest 20-80 % slew of v1 in the first integrator, real int1_sc, ota1 and bias, the phases from clkgen."""
    body = phase_circuit() + f"""
* input opposite to the decision, so Cs1's bottom plate steps by 2.0 V in every phase 2
vinsrc inv 0 pulse({VCM - SLEW_SWING} {VCM + SLEW_SWING} {{tclk+tper/2+50n}} 1n 1n {{tper-1n}} {{2*tper}})
rin inv vin 1k

* bias and OTA1 powered up, ib2 into a copy of ota2's mirror diode
vpda pda 0 0
vpdab pdab 0 {{vdd}}
xbias vdda 0 pda pdab ib1 ib2 bias
xspare ib2 ib2 vdda vdda sg13_hv_pmos w=14u l=2u ng=2
xota1 vdda 0 vcm x1 v1 ib1 pda pdab ota1

* first integrator in reset for the operating point, released before the first clock
vrst rst 0 pwl(0 {{vdd}} 4n {{vdd}} 5n 0)
vrstb rstb 0 pwl(0 0 4n 0 5n {{vdd}})
xint1 vdda 0 vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb int1_sc

* routes between the drawn leaves and to the bias
{core_wire_loads(["x1", "v1", "ib1"])}"""
    control = f"""save vdda v1 p2
tran 0.1n {stop_time():.12g} 0 {TRANSIENT_STEP:.12g}
wrdata slew.txt v(vdda) v(v1) v(p2)"""
    where, _ = run_deck(folder, "ota1_slew", deck("ota1 slew in the first integrator", [header, netlist], body,
                                                   control))
    rows = read_columns(where / "slew.txt", 6, minimum_rows=100)
    times = rows[:, 0]
    slopes = slew_rates(times, rows[:, 3], rows[:, 5], 0.5 * rows[:, 1].mean(), CLOCK_START)
    if not slopes[True] or not slopes[False]:
        raise BlockError(f"{where}: v1 stepped {len(slopes[True])} times up and {len(slopes[False])} times down")
    return {"ota1_slew_v_us": min(min(slopes[True]), min(slopes[False])) * 1e-6,
            "ota1_slew_rise_v_us": min(slopes[True]) * 1e-6, "ota1_slew_fall_v_us": min(slopes[False]) * 1e-6}


def resolved(header, netlist, folder):
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    return header, netlist, folder


def first_integrator_parameters(header, netlist, folder):
    """The figures that the first integrator's replay takes: OTA1 gain, UGF and slew, capacitors, phase times."""
    header, netlist, folder = resolved(header, netlist, folder)
    figures = {}
    figures.update(open_loop(header, netlist, folder, "ota1", "3p"))
    figures.update(ota1_slew(header, netlist, folder))
    figures.update(capacitors(header, netlist, folder))
    figures.update(phase_times(header, netlist, folder))
    return {name: float(value) for name, value in figures.items()}


def block_parameters(header, netlist, folder):
    """Every block figure of the model at the header's corner, as a dict of floats."""
    header, netlist, folder = resolved(header, netlist, folder)
    figures = first_integrator_parameters(header, netlist, folder)
    figures.update(open_loop(header, netlist, folder, "ota2", "1p"))
    figures.update(ota1_noise(header, netlist, folder))
    figures["rppd_noise_ratio"] = rppd_noise(header, netlist, folder)
    feedback = figures["ci1_pf"] / (figures["ci1_pf"] + figures["cs1_pf"] + figures["cx1_pf"])
    figures["ota1_folded_nv"] = folded_white(folder, feedback, figures["ota1_ugf_mhz"] * 1e6) * 1e9
    return {name: float(value) for name, value in figures.items()}


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    before = os.times()
    try:
        figures = block_parameters(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder)
    except (BlockError, NetlistError, RecordError, ngspice.SimulationError) as error:
        raise SystemExit(f"block_params: {error}")
    if "SIGNOFF_TEMP" in environment and abs(figures["ota1_noise_temp_c"] - float(environment["SIGNOFF_TEMP"])) > 0.01:
        raise SystemExit(f"block_params: the noise ran at {figures['ota1_noise_temp_c']} C, the corner is at "
                         f"{environment['SIGNOFF_TEMP']} C")
    after = os.times()
    print_figures(figures)
    print_figures({"cpu_s": after.children_user + after.children_system - before.children_user - before.children_system})
    (folder / "block_params.json").write_text(json.dumps(figures, indent=1) + "\n")


if __name__ == "__main__":
    main()
