import subprocess
import sys

import numpy as np
import pytest

from measure.loop import loop_figures, response
from measure.records import RecordError

DC_GAIN = 1e4
POLE1 = 2 * np.pi * 2.5e3
POLE2 = 2 * np.pi * 40e6
RC = 10e6 * 10e-6


def frequencies():
    return np.logspace(0, 9, 181)


def open_loop(frequency):
    s = 2j * np.pi * frequency
    return DC_GAIN / ((1 + s / POLE1) * (1 + s / POLE2))


def closed_by_rc(frequency):
    gain = open_loop(frequency)
    return gain / (1 + gain / (1 + 2j * np.pi * frequency * RC))


def exact_figures():
    # |A(jw)| = 1 is a quadratic in w squared
    a = 1 / (POLE1 * POLE2) ** 2
    b = 1 / POLE1**2 + 1 / POLE2**2
    c = 1 - DC_GAIN**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / POLE1) + np.arctan(unity / POLE2))
    return unity / (2 * np.pi) / 1e6, margin


def write(path, frequency, gain):
    rows = np.column_stack([frequency, gain.real, gain.imag])
    np.savetxt(path, rows)
    return path


def test_two_pole_open_loop():
    ugf, pm = exact_figures()
    f = frequencies()
    figures = loop_figures(f, open_loop(f))
    assert figures["gain_db"] == pytest.approx(80, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(ugf, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert 45 < pm < 70


def test_rc_closed_loop_reads_the_amplifier(tmp_path):
    ugf, pm = exact_figures()
    f = frequencies()
    frequency, gain = response(write(tmp_path / "loop.txt", f, closed_by_rc(f)))
    figures = loop_figures(frequency, gain)
    assert figures["gain_db"] == pytest.approx(80, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(ugf, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)


def test_rising_phase_gives_negative_margin():
    f = frequencies()
    s = 2j * np.pi * f
    figures = loop_figures(f, DC_GAIN / ((1 - s / POLE1) * (1 + s / POLE2)))
    assert figures["pm_deg"] < -90


def test_empty_record_raises(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("")
    with pytest.raises(RecordError):
        response(path)


def test_truncated_record_raises(tmp_path):
    f = frequencies()
    text = write(tmp_path / "whole.txt", f, closed_by_rc(f)).read_text()
    cut = tmp_path / "loop.txt"
    cut.write_text(text[: len(text) // 2].rsplit(" ", 1)[0])
    with pytest.raises(RecordError):
        frequency, gain = response(cut)
        loop_figures(frequency, gain)


def test_record_ending_before_unity_raises(tmp_path):
    f = frequencies()[:100]
    frequency, gain = response(write(tmp_path / "loop.txt", f, closed_by_rc(f)))
    with pytest.raises(RecordError):
        loop_figures(frequency, gain)


def test_missing_record_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.loop", str(tmp_path / "none.txt")], capture_output=True)
    assert result.returncode != 0
