"""Piecewise-linear stimulus: the input waveform of an arc (linear ramps or a driver
waveform's shaped edges), as points and as SPICE text."""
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


def ramp_edge(duration: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """A linear edge: (times from its start, share of the swing done)."""
    if duration <= 0:
        raise ValueError(f"edge duration must be positive, got {duration}")
    return (0.0, duration), (0.0, 1.0)


def edge(t0: float, v_from: float, v_to: float, shape) -> list[tuple[float, float]]:
    """One edge from v_from to v_to starting at t0; shape = (times from the start, share of the
    swing done), the share rising from 0 to 1 (a driver waveform, or ramp_edge)."""
    times, share = (list(map(float, a)) for a in shape)
    if len(times) != len(share) or len(times) < 2:
        raise ValueError("an edge needs matching times and shares, at least two of each")
    if times[0] != 0.0 or share[0] != 0.0 or share[-1] != 1.0:
        raise ValueError(f"an edge starts at time 0, share 0 and ends at share 1: {times}, {share}")
    if any(b <= a for a, b in zip(times, times[1:])) or any(b < a for a, b in zip(share, share[1:])):
        raise ValueError("an edge's times must increase and its share must not fall")
    return [(t0 + t, v_from + x * (v_to - v_from)) for t, x in zip(times, share)]


def settle(t0: float, v: float, first: float, last: float) -> list[tuple[float, float]]:
    """Corners of a held level after an edge that ends at t0: at t0 + first, then each gap
    twice the one before until a gap reaches `last` (the run's step cap). ngspice puts a time
    point on every PWL corner and takes small steps after one, so the cell's own stages,
    which switch just after its input's edge, are resolved however coarse the cap is: the
    internal energy of BUFx8_R's rise at TT_700mV_25C (5 ps, 368.6 fF), converged at 1.584 fJ
    with a 1 ps cap, came out 1.797 fJ with an 8 ps cap and 1.594 fJ with these corners."""
    if not first > 0:
        raise ValueError(f"first gap must be positive, got {first}")
    out, t, gap = [], t0, first
    while gap < last:
        t += gap
        out.append((t, v))
        gap *= 2
    return out


def pulse(v0: float, v1: float, t_first: float, rise, t_second: float, fall) -> list[tuple[float, float]]:
    """v0 until t_first, the `rise` edge to v1, hold, the `fall` edge back to v0 from t_second
    (each edge a shape as `edge` takes)."""
    if not 0 < t_first or t_first + float(rise[0][-1]) > t_second:
        raise ValueError(f"edges overlap or start at 0: t_first={t_first}, rise lasts "
                         f"{float(rise[0][-1])}, t_second={t_second}")
    return [(0.0, v0)] + edge(t_first, v0, v1, rise) + edge(t_second, v1, v0, fall)


def values(points: list[tuple[float, float]]) -> str:
    """The time-value pairs as SPICE text, as `alter @source[pwl] = [ ... ]` takes them."""
    times = [t for t, _ in points]
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times must not decrease")
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def spice(points: list[tuple[float, float]]) -> str:
    return f"PWL({values(points)})"
