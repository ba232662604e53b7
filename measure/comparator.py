"""The comparator's reference and decisions in a whole-macro record."""

import argparse

import numpy as np

from .records import RecordError, print_figures, read_columns


def rising_edges(times, values, level):
    """Times at which values cross level upwards, interpolated between samples."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    below = values <= level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def decisions(times, clock, decision, positive, negative, vdd, vcm, start, delay=0.0):
    """Kick on the negative input and agreement of each decision with the sign of positive - negative.

    Both are read at each rising clock edge after start, plus delay. The decision is read at the next edge, just
    before it is overwritten, and a high decision stands for positive above negative.
    """
    edges = rising_edges(times, clock, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise RecordError("fewer than two clock edges after the start")
    instants = edges[:-1] + delay
    held = np.interp(edges[1:] - 1e-9, times, decision) > vdd / 2
    inputs = np.interp(instants, times, positive) - np.interp(instants, times, negative)
    kicks = np.interp(instants, times, negative) - vcm
    return {"edges": edges[:-1], "instants": instants, "kicks": kicks, "inputs": inputs, "ones": held,
            "disagree": held != (inputs > 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the run")
    parser.add_argument("--saved", required=True, help="the run's saved vectors in order, comma-separated")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--decision", required=True)
    parser.add_argument("--positive", required=True)
    parser.add_argument("--negative", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--ready", required=True, help="decisions count from its rising edge")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddd", type=float, required=True)
    parser.add_argument("--vcm", type=float, default=1.5)
    parser.add_argument("--delay", type=float, default=0.0, help="decision instant after the clock edge, s")
    arguments = parser.parse_args(argv)
    saved = arguments.saved.split(",")
    table = read_columns(arguments.record, 2 * len(saved), minimum_rows=100)
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(saved)}
    times = table[:, 0]
    ready = rising_edges(times, waves[arguments.ready], arguments.vddd / 2)
    if ready.size == 0:
        raise RecordError("READY never rose")
    result = decisions(times, waves[arguments.clock], waves[arguments.decision], waves[arguments.positive],
                       waves[arguments.negative], arguments.vdd, arguments.vcm, ready[0], arguments.delay)
    instants = result["instants"]
    ideal = np.interp(result["edges"], times, waves[arguments.positive]) - arguments.vcm
    signal = np.interp(instants, times, waves[arguments.input]) - arguments.vcm
    print_figures({"decisions": instants.size,
                   "kick_min_mv": float(np.min(result["kicks"])) * 1e3,
                   "kick_max_mv": float(np.max(result["kicks"])) * 1e3,
                   "kick_rms_mv": float(np.sqrt(np.mean(result["kicks"] ** 2))) * 1e3,
                   "kick_input_correlation": float(np.corrcoef(result["kicks"], signal)[0, 1]),
                   "disagree_inn": int(np.sum(result["disagree"])),
                   "disagree_vcm": int(np.sum(result["ones"] != (ideal > 0)))})


if __name__ == "__main__":
    main()
