import numpy as np
import pytest

from benches.model import replay_first_integrator, swing_error_pct
from measure.records import RecordError
from tests.ideal_loop import run, sine

IDEAL = {"cs1_pf": 1.0, "ci1_pf": 4.0, "cx1_pf": 0.0, "ota1_gain_db": 600.0, "ota1_ugf_mhz": 1e24,
         "ota1_slew_v_us": 1e24, "p2_ns": 175.0}
OFFSET = -0.002
INPUTS = sine(256, 0.375, phase=-np.pi / 2)


def replay(folder, bits, first, parameters=IDEAL, offset=OFFSET):
    return replay_first_integrator(folder, INPUTS[:-1], 2 * bits[:-1] - 1, first[0], parameters, offset)


def test_closed_loop_with_2_mv_offset_misses_the_peak_by_more_than_10_pct():
    # the reason the agreement replays decisions instead of running the loop free
    _, ideal = run(INPUTS)
    _, perturbed = run(INPUTS + OFFSET)
    assert swing_error_pct(perturbed, ideal) > 10


def test_replay_with_the_known_offset_follows_the_loop(tmp_path):
    bits, first = run(INPUTS + OFFSET)
    replayed = replay(tmp_path, bits, first)
    assert np.max(np.abs(replayed - first)) < 1e-6
    assert swing_error_pct(first, replayed) < 5


def test_replay_without_the_offset_drifts(tmp_path):
    # about a1 x 255 x 2 mV of drift at the end of the record
    bits, first = run(INPUTS + OFFSET)
    replayed = replay(tmp_path, bits, first, offset=0.0)
    assert abs(replayed[-1] - first[-1]) == pytest.approx(0.25 * 255 * abs(OFFSET), rel=0.01)


def test_replay_with_a1_25_pct_high_misses_by_more_than_10_pct(tmp_path):
    bits, first = run(INPUTS + OFFSET)
    replayed = replay(tmp_path, bits, first, dict(IDEAL, cs1_pf=1.25))
    assert swing_error_pct(first, replayed) > 10


def test_replay_refuses_a_decision_other_than_plus_or_minus_one(tmp_path):
    bits, first = run(INPUTS + OFFSET)
    decisions = 2 * bits[:-1] - 1
    decisions[10] = 0
    with pytest.raises(RecordError):
        replay_first_integrator(tmp_path, INPUTS[:-1], decisions, first[0], IDEAL, OFFSET)
    with pytest.raises(RecordError):
        replay_first_integrator(tmp_path, INPUTS[:-2], 2 * bits[:-1] - 1, first[0], IDEAL, OFFSET)
