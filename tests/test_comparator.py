import numpy as np
import pytest

from measure.comparator import decisions, main, rising_edges
from measure.records import RecordError

PERIOD, VDD, VCM = 400e-9, 3.6, 1.5


def record(wrong=(), clocks=40, kick=0.02):
    """Clock high in the first half of each period, v2 a slow sine, inn kicked at each rising edge by kick times
    the sign of the input, and d the sign of v2 - inn taken at the edge, except at the clocks in wrong."""
    times = np.arange(0, clocks * PERIOD, 1e-9)
    phase = np.mod(times, PERIOD)
    clock = VDD * np.clip(np.minimum(phase - 4.5e-9, PERIOD / 2 - phase) / 1e-9, 0, 1)
    v2 = VCM + 0.3 * np.sin(2 * np.pi * times / (13.3 * PERIOD))
    edges = np.arange(clocks) * PERIOD + 5e-9
    since = phase - 5e-9
    sign = np.sign(np.interp(edges, times, v2) - VCM)[np.minimum((times // PERIOD).astype(int), clocks - 1)]
    inn = VCM + kick * sign * np.exp(-np.clip(since, 0, None) / 20e-9) * (since >= 0)
    d = np.zeros_like(times)
    for k, edge in enumerate(edges):
        one = np.interp(edge, times, v2) > np.interp(edge, times, inn)
        if k in wrong:
            one = not one
        d[(times >= edge + 10e-9) & (times < edge + PERIOD + 10e-9)] = VDD if one else 0.0
    return times, clock, d, v2, inn


def test_edges_interpolated_at_half_swing():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert rising_edges(times, values, 0.5) == pytest.approx([1.25])
    assert rising_edges(times, values, 1.5) == pytest.approx([1.75])


def test_counts_planted_disagreements():
    times, clock, d, v2, inn = record(wrong=(3, 17, 30))
    result = decisions(times, clock, d, v2, inn, VDD, VCM, 0.0)
    assert result["instants"].size == 39
    assert list(np.nonzero(result["disagree"])[0]) == [3, 17, 30]


def test_no_disagreement_without_planted_ones():
    times, clock, d, v2, inn = record()
    assert not decisions(times, clock, d, v2, inn, VDD, VCM, 0.0)["disagree"].any()


def test_kick_size_and_sign():
    times, clock, d, v2, inn = record(kick=0.02)
    result = decisions(times, clock, d, v2, inn, VDD, VCM, 0.0)
    assert np.max(result["kicks"]) == pytest.approx(0.02, rel=0.02)
    assert np.min(result["kicks"]) == pytest.approx(-0.02, rel=0.02)
    assert np.all(np.sign(result["kicks"]) == np.sign(result["inputs"] + result["kicks"]))


def test_kick_decays_with_delay():
    times, clock, d, v2, inn = record(kick=0.02)
    later = decisions(times, clock, d, v2, inn, VDD, VCM, 0.0, delay=20e-9)
    assert np.max(later["kicks"]) == pytest.approx(0.02 * np.exp(-1), rel=0.05)


def test_start_drops_earlier_clocks():
    times, clock, d, v2, inn = record(wrong=(3, 17, 30))
    result = decisions(times, clock, d, v2, inn, VDD, VCM, 10 * PERIOD)
    assert result["instants"].size == 29
    assert int(np.sum(result["disagree"])) == 2


def test_too_few_edges_raise():
    times, clock, d, v2, inn = record(clocks=3)
    with pytest.raises(RecordError):
        decisions(times, clock, d, v2, inn, VDD, VCM, 2.5 * PERIOD)


def command_figures(tmp_path, capsys, times, columns):
    """Figures printed by the command on a record of p1, d, v2, inn, ready and vin."""
    np.savetxt(tmp_path / "macro.txt", np.column_stack([c for wave in columns for c in (times, wave)]))
    main([str(tmp_path / "macro.txt"), "--saved", "p1,d,v2,inn,ready,vin", "--clock", "p1", "--decision", "d",
          "--positive", "v2", "--negative", "inn", "--ready", "ready", "--input", "vin", "--vdd", "3.6",
          "--vddd", "1.2"])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_command_line_prints_figures(tmp_path, capsys):
    times, clock, d, v2, inn = record(wrong=(5,), kick=0.01)
    ready = np.where(times > 2 * PERIOD, 1.2, 0.0)
    vin = VCM + 0.3 * np.sin(2 * np.pi * times / (13.3 * PERIOD))
    figures = command_figures(tmp_path, capsys, times, [clock, d, v2, inn, ready, vin])
    assert int(figures["decisions"]) == 37
    assert int(figures["disagree_inn"]) == 1
    assert float(figures["kick_max_mv"]) == pytest.approx(10, rel=0.02)
    assert float(figures["kick_input_correlation"]) > 0.5


def test_command_line_counts_kicked_decisions_against_vcm(tmp_path, capsys):
    times, clock, d, v2, inn = record(kick=0.05)
    ready = np.where(times > 1e-9, 1.2, 0.0)
    figures = command_figures(tmp_path, capsys, times, [clock, d, v2, inn, ready, v2])
    edges = np.arange(39) * PERIOD + 5e-9
    near = np.abs(np.interp(edges, times, v2) - VCM) < 0.05
    assert near.sum() >= 2
    assert int(figures["disagree_inn"]) == 0
    assert int(figures["disagree_vcm"]) == near.sum()
