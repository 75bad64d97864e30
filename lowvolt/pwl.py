"""Piecewise-linear stimulus: the input waveform of an arc, as points and as SPICE text."""
from __future__ import annotations


def full_ramp(slew: float, lower_pct: float, upper_pct: float, derate: float) -> float:
    """0-100 % time of a linear ramp whose measured (lower..upper) slew, derated, is `slew`.

    Liberty: index slew = measured slew x slew_derate_from_library; the measured part of a
    linear ramp spans (upper - lower) % of it.
    """
    if slew <= 0:
        raise ValueError(f"slew must be positive, got {slew}")
    if not 0 <= lower_pct < upper_pct <= 100:
        raise ValueError(f"bad slew thresholds {lower_pct}..{upper_pct} %")
    return slew / derate / ((upper_pct - lower_pct) / 100.0)


def pulse(v0: float, v1: float, t_first: float, ramp: float, t_second: float) -> list[tuple[float, float]]:
    """v0 until t_first, ramp to v1, hold, ramp back to v0 starting at t_second."""
    if not (0 < t_first and t_first + ramp <= t_second):
        raise ValueError(f"edges overlap or start at 0: t_first={t_first}, ramp={ramp}, t_second={t_second}")
    return [(0.0, v0), (t_first, v0), (t_first + ramp, v1), (t_second, v1), (t_second + ramp, v0)]


def values(points: list[tuple[float, float]]) -> str:
    """The time-value pairs as SPICE text, as `alter @source[pwl] = [ ... ]` takes them."""
    times = [t for t, _ in points]
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times must not decrease")
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def spice(points: list[tuple[float, float]]) -> str:
    return f"PWL({values(points)})"
