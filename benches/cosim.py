"""Bridges of the co-simulated sequencer: edges, drive and pin loads of its kit cells from the corner's Liberty."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

# The kit has no slow library at -40 C, so both slow corners take the 125 C one, which is the slower of the two.
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# clock pin to a flip-flop's output through the clock buffer, the path behind every output that changes on a clock
CLOCK_PATH = [("sg13g2_buf_4", "X"), ("sg13g2_dfrbpq_1", "Q")]

OUTPUTS = ["clka_lv", "pda_lv", "rsta_lv", "ready", "dout"]
INPUTS = {"clk": "c_clk", "pd": "c_pd", "d_lv": "c_d"}



class LibertyError(ValueError):
    """A cell, pin or table that the Liberty file does not hold."""


def group(text, header):
    """Body of the first group whose header matches, by counting braces."""
    match = re.search(header + r"\s*\{", text)
    if not match:
        raise LibertyError(f"no group {header}")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise LibertyError(f"group {header} is not closed")


def table(text, name):
    """Values of a delay or transition table as rows of load points, and its load index."""
    body = group(text, rf"\b{name}\s*\([^)]*\)")
    loads = [float(word) for word in re.search(r'index_2\s*\(\s*"([^"]*)"', body)[1].split(",")]
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', body.split("values", 1)[1])]
    return rows, loads


class Library:
    def __init__(self, path):
        self.text = Path(path).read_text()

    def pin(self, cell, pin):
        return group(group(self.text, rf"cell\s*\(\s*\"?{cell}\"?\s*\)"), rf"pin\s*\(\s*\"?{pin}\"?\s*\)")

    def capacitance(self, cell, pin):
        return float(re.search(r"\n\s*capacitance\s*:\s*([\d.eE+-]+)", self.pin(cell, pin))[1])

    def output(self, cell, pin):
        """Delay, full edge and drive resistance of an output at the smallest slew, from its first arc.

        The edge is the 20 to 80 % transition at the lightest load, stretched to 0 to 100 %. The resistance is the
        growth of the 50 % delay between the two lightest loads over ln 2 times the added load, averaged over
        both edges.
        """
        arc = group(self.pin(cell, pin), r"timing\s*\(\s*\)")
        delays, edges, resistances = [], [], []
        for delay_name, edge_name in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            delay, loads = table(arc, delay_name)
            edge, _ = table(arc, edge_name)
            delays.append(delay[0][0] * 1e-9)
            edges.append(edge[0][0] / 0.6 * 1e-9)
            resistances.append((delay[0][1] - delay[0][0]) * 1e-9 / (math.log(2) * (loads[1] - loads[0]) * 1e-12))
        return max(delays), max(edges), sum(resistances) / 2


def drivers_and_loads(netlist_json):
    """The kit cell and pin that drive each output port, and the input pins on each input port."""
    module = json.loads(Path(netlist_json).read_text())["modules"]["dsm_seq"]
    bits = {name: port["bits"][0] for name, port in module["ports"].items()}
    drivers, loads = {}, {name: [] for name in INPUTS}
    for cell in module["cells"].values():
        for pin, direction in cell["port_directions"].items():
            bit = cell["connections"][pin][0]
            for name, port_bit in bits.items():
                if bit != port_bit:
                    continue
                if direction == "output" and name in OUTPUTS:
                    drivers[name] = (cell["type"], pin)
                elif direction == "input" and name in INPUTS:
                    loads[name].append((cell["type"], pin))
    missing = [name for name in OUTPUTS if name not in drivers]
    if missing:
        raise LibertyError(f"no kit cell drives {', '.join(missing)}")
    return drivers, loads


def bridge_cards(process, vddd, vvp):
    """Models and parameters that top/dsm_seq_cosim.spice needs at this corner, as deck lines."""
    library = Library(CELLS / "lib" / LIBERTY[process])
    drivers, loads = drivers_and_loads(ROOT / "build/dsm_seq.json")
    delay = sum(library.output(cell, pin)[0] for cell, pin in CLOCK_PATH)
    edge = max(library.output(*drivers[name])[1] for name in OUTPUTS)
    lines = [
        f"* sequencer bridges from {LIBERTY[process]}",
        f".model seq_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay:.4g}",
        f".model seq_in adc_bridge in_low={vddd / 2:.4g} in_high={vddd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
    ]
    for name, undefined in (("seq_out_low", 0), ("seq_out_high", vddd)):
        lines.append(f".model {name} dac_bridge out_low=0 out_high={vddd:.4g} out_undef={undefined:.4g} "
                     f"t_rise={edge:.4g} t_fall={edge:.4g}")
    for name in OUTPUTS:
        lines.append(f".param r_{name.removesuffix('_lv')}={library.output(*drivers[name])[2]:.4g}")
    for name, parameter in INPUTS.items():
        farads = sum(library.capacitance(cell, pin) for cell, pin in loads[name]) * 1e-12
        lines.append(f".param {parameter}={farads:.4g}")
    return "\n".join(lines) + "\n"


def compile_sequencer(folder):
    """The gate netlist, its wrapper and the kit's cell models as one Icarus image in the run folder."""
    vvp = Path(folder) / "dsm_seq.vvp"
    command = ["iverilog", "-o", str(vvp), "-s", "dsm_seq_cosim", str(ROOT / "top/dsm_seq_cosim.v"),
               str(ROOT / "build/dsm_seq.v"), str(CELLS / "verilog/sg13g2_stdcell.v"),
               str(CELLS / "verilog/sg13g2_udp.v")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stderr.strip()}")
    return vvp
