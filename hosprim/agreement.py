# Model against ngspice

from dataclasses import dataclass

TOLERANCE = 0.10


@dataclass(frozen=True)
class Point:
    rsw: float
    model_vosc: float
    spice_vosc: float
    model_esup: float
    spice_esup: float

    @property
    def vosc_error(self):
        return relative_error(self.model_vosc, self.spice_vosc)

    @property
    def esup_error(self):
        return relative_error(self.model_esup, self.spice_esup)


@dataclass(frozen=True)
class Verdict:
    passed: bool
    worst_rsw: float
    worst_figure: str
    worst_error: float
    misses: list


def relative_error(model, simulated):
    """Model's distance from the simulation, as a fraction of the simulated value."""
    if simulated is None or model is None:
        raise ValueError("a figure is missing")
    model, simulated = float(model), float(simulated)
    if simulated != simulated or model != model:
        raise ValueError("a figure is not a number")
    if simulated == 0:
        raise ValueError("the simulated figure is zero, so no relative error can be formed")
    return (model - simulated) / abs(simulated)


def compare(points, tolerance=TOLERANCE):
    """Every point must agree within the tolerance on both figures; the worst is reported."""
    if not points:
        raise ValueError("no points to compare")
    worst = None
    misses = []
    for point in points:
        for figure, error in (("V_OSC", point.vosc_error), ("E_SUP", point.esup_error)):
            if worst is None or abs(error) > abs(worst[2]):
                worst = (point.rsw, figure, error)
            if abs(error) > tolerance:
                misses.append((point.rsw, figure, error))
    return Verdict(passed=not misses, worst_rsw=worst[0], worst_figure=worst[1], worst_error=worst[2],
                   misses=misses)
