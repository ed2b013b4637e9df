import numpy as np
import pytest

from juradm import edges


def square(period, duty, phase, count):
    rises = phase + period * np.arange(count)
    return rises, rises + duty * period


def sampled(rises, falls, stop, step=13.7e-12, swing=1.2, ramp=0.1e-9):
    # piecewise-linear wave with 100 ps edges, sampled off the edge grid but inside each ramp
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / ramp + 0.5, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / ramp + 0.5, 0, 1)
    return time, swing * level


@pytest.mark.parametrize("duty", [0.3, 0.7])
@pytest.mark.parametrize("first", ["rise", "fall"])
def test_square_duty_both_orders(duty, first):
    period = 25e-9
    rises, falls = square(period, duty, 3e-9, 200)
    # start the window just before a fall to make the fall the first edge
    start = falls[10] - 1e-12 if first == "fall" else rises[10] - 1e-12
    found_duty, frequency = edges.duty_frequency(rises, falls, start, start + 2e-6)
    assert found_duty == pytest.approx(duty, rel=1e-9)
    assert frequency == pytest.approx(1 / period, rel=1e-9)


def test_swapped_edges_give_the_complement():
    rises, falls = square(25e-9, 0.3, 3e-9, 100)
    duty, _ = edges.duty_frequency(falls, rises, 0, 2e-6)
    assert duty == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_crossings_of_sampled_wave(duty):
    rises, falls = square(27e-9, duty, 5.13e-9, 40)
    time, value = sampled(rises, falls, 1.1e-6)
    found_rises, found_falls = edges.crossings(time, value, 0.6, band=0.12)
    assert np.allclose(found_rises, rises[: len(found_rises)], atol=1e-14)
    assert np.allclose(found_falls, falls[: len(found_falls)], atol=1e-14)
    found_duty, frequency = edges.duty_frequency(found_rises, found_falls, 0.1e-6, 1.0e-6)
    assert found_duty == pytest.approx(duty, rel=1e-9)
    assert frequency == pytest.approx(1 / 27e-9, rel=1e-9)


def test_ringing_gives_one_edge():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time > 5e-9, 1.2, 0.0)
    value[490:500] = [0.55, 0.65, 0.55, 0.65, 0.55, 0.65, 0.55, 0.65, 0.55, 0.65]
    rises, falls = edges.crossings(time, value, 0.6, band=0.12)
    assert len(rises) == 1 and len(falls) == 0


def test_too_few_edges_fail():
    with pytest.raises(edges.EdgeError):
        edges.duty_frequency([1e-9], [2e-9])


def test_edges_that_do_not_alternate_fail():
    with pytest.raises(edges.EdgeError, match="alternate"):
        edges.duty_frequency([1e-9, 2e-9, 5e-9], [3e-9, 6e-9])
