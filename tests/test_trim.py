import math

import pytest
from scipy.stats import binom, norm

from haber_lume.measure import MeasureError
from haber_lume.trim import (
    check_temperatures,
    drift_pct,
    range_mv,
    read_outputs,
    read_trips,
    step_mv,
    vote_noise,
)

STEPS_LOG = """\
vtrip               =  -1.598922e-02
trip -16 -16.0
trip 0 -0.5
trip 16 15.0
chain_gain = 0.8
output -127 100.0
output 0 0.5
output 127 -90.5
"""


def test_step_from_the_codes_around_zero():
    assert step_mv(read_trips(STEPS_LOG)) == pytest.approx(31 / 32)


def test_reversed_dac_gives_a_negative_step():
    reversed_log = "trip -16 15.0\ntrip 0 -0.5\ntrip 16 -16.0\n"
    assert step_mv(read_trips(reversed_log)) == pytest.approx(-31 / 32)


def test_range_is_the_smaller_end_over_the_gain():
    outputs = read_outputs(STEPS_LOG)
    assert range_mv(outputs, 0.8) == pytest.approx(91.0 / 0.8)


def test_range_takes_the_smaller_end_in_either_order():
    assert range_mv({(-127,): 50.0, (0,): 0.0, (127,): -100.0}, 0.5) == pytest.approx(100.0)
    assert range_mv({(-127,): 100.0, (0,): 0.0, (127,): -50.0}, 0.5) == pytest.approx(100.0)


def test_reversed_dac_gives_a_negative_range():
    assert range_mv({(-127,): -100.0, (0,): 0.0, (127,): 100.0}, 1.0) < 0


def test_range_refuses_a_gain_that_is_not_positive():
    with pytest.raises(MeasureError):
        range_mv(read_outputs(STEPS_LOG), 0.0)


def test_missing_trip_fails():
    with pytest.raises(MeasureError, match="did not cross"):
        step_mv(read_trips("trip -16 -16.0\ntrip 0 -0.5\n"))


def test_garbled_or_repeated_lines_fail():
    with pytest.raises(MeasureError, match="not a number"):
        read_trips("trip 16 1.2.3\n")
    with pytest.raises(MeasureError, match="twice"):
        read_trips("trip 16 1.0\ntrip 16 1.1\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_trips("trip 16 nan\n")


def test_tempco_keys_carry_the_temperature():
    trips = read_trips("trip -40 -16 -17.0\ntrip -40 16 15.0\ntrip 105 -16 -15.0\ntrip 105 16 15.0\n")
    assert step_mv(trips, (-40,)) == pytest.approx(1.0)
    assert step_mv(trips, (105,)) == pytest.approx(30 / 32)


def test_drift_is_the_largest_change_either_way():
    assert drift_pct(1.0, [1.05, 0.92]) == pytest.approx(8.0)
    assert drift_pct(1.0, [0.92, 1.05]) == pytest.approx(8.0)
    assert drift_pct(-1.0, [-1.05]) == pytest.approx(5.0)


def test_drift_refuses_a_missing_or_zero_step():
    with pytest.raises(MeasureError):
        drift_pct(0.0, [1.0])
    with pytest.raises(MeasureError):
        drift_pct(1.0, [])


def test_vote_noise_matches_the_exact_majority():
    # Probability that the majority of 16 samples is right, against the
    # Gaussian decision that vote_noise stands for, close to the threshold.
    sigma = 2.0
    votes = 16
    for offset in (0.05, 0.1, 0.2):
        single = norm.cdf(offset / sigma)
        # ties (8 of 16) are split evenly
        exact = binom.sf(votes // 2, votes, single) + 0.5 * binom.pmf(votes // 2, votes, single)
        assert norm.cdf(offset / vote_noise(sigma, votes)) == pytest.approx(exact, rel=0.02)


def test_vote_noise_scales_with_the_votes():
    assert vote_noise(1.0, 16) == pytest.approx(math.sqrt(math.pi / 32))
    assert vote_noise(1.0, 4) == pytest.approx(2 * vote_noise(1.0, 16))


def test_vote_noise_refuses_no_noise():
    with pytest.raises(MeasureError):
        vote_noise(0.0)
    with pytest.raises(MeasureError):
        vote_noise(float("nan"))


def test_tempco_run_must_reach_each_temperature():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    check_temperatures(log + "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n", (-40, 105))
    with pytest.raises(MeasureError, match="105"):
        check_temperatures(log, (-40, 105))
