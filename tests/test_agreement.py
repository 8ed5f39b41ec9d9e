# Model against simulation, the 10% comparison

import math

import pytest

from hosprim.agreement import Point, compare


def point(rsw, vosc_error=0.0, esup_error=0.0):
    return Point(rsw=rsw, model_vosc=0.5 * (1 + vosc_error), spice_vosc=0.5,
                 model_esup=20e-15 * (1 + esup_error), spice_esup=20e-15)


@pytest.mark.parametrize("figure", ["vosc", "esup"])
def test_just_past_ten_percent_fails(figure):
    verdict = compare([point(1e3, **{f"{figure}_error": 0.1001})])
    print(verdict)
    assert not verdict.passed


@pytest.mark.parametrize("figure", ["vosc", "esup"])
def test_just_inside_ten_percent_passes(figure):
    assert compare([point(1e3, **{f"{figure}_error": 0.0999})]).passed
    assert compare([point(1e3, **{f"{figure}_error": -0.0999})]).passed


def test_model_below_simulation_fails_too():
    assert not compare([point(1e3, esup_error=-0.1001)]).passed


def test_worst_point_first_or_last():
    points = [point(1e3, vosc_error=0.12), point(1e5, vosc_error=0.01), point(1e7, esup_error=-0.03)]
    for order in (points, points[::-1]):
        verdict = compare(order)
        assert verdict.worst_rsw == 1e3 and verdict.worst_figure == "V_OSC"
        assert verdict.worst_error == pytest.approx(0.12)
        assert not verdict.passed
    points = [point(1e3, esup_error=0.02), point(1e7, esup_error=-0.09)]
    for order in (points, points[::-1]):
        verdict = compare(order)
        assert verdict.worst_rsw == 1e7 and verdict.worst_error == pytest.approx(-0.09)
        assert verdict.passed


def test_every_miss_is_listed():
    verdict = compare([point(1e3, vosc_error=0.2), point(1e7, esup_error=0.3)])
    assert [(rsw, figure) for rsw, figure, _ in verdict.misses] == [(1e3, "V_OSC"), (1e7, "E_SUP")]


@pytest.mark.parametrize("bad", [None, math.nan, 0.0])
def test_missing_or_garbled_figure_fails(bad):
    with pytest.raises(ValueError):
        compare([Point(rsw=1e3, model_vosc=0.5, spice_vosc=bad, model_esup=1e-15, spice_esup=1e-15)])


def test_no_points_fails():
    with pytest.raises(ValueError):
        compare([])
