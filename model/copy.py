"""Hard-line copy between a source cell and a collapsed destination, as equations."""

import math

import numpy as np

SIGMAS = 6.0
LOG10_FLOOR = -300.0


# RAILS

def rail_resistance(currents, drops):
    """Small-signal load of one rail, from its drop against the drawn current,
    fitted through the origin over the range given."""
    currents, drops = np.asarray(currents, float), np.asarray(drops, float)
    if currents.size < 2 or currents.shape != drops.shape:
        raise ValueError("rail load: need matching currents and drops")
    if not np.all(np.isfinite(drops)) or np.any(np.diff(currents) <= 0):
        raise ValueError("rail load: currents must rise and drops be finite")
    resistance = float(np.dot(currents, drops) / np.dot(currents, currents))
    if resistance <= 0:
        raise ValueError("rail load: the rail moves against the current")
    return resistance


def read_current(drop, currents, drops):
    """Source current that moves a rail by drop, read off that rail's load curve."""
    currents, drops = np.asarray(currents, float), np.asarray(drops, float)
    if np.any(np.diff(drops) <= 0):
        raise ValueError("read current: the rail's load curve is not monotonic")
    if drop > drops[-1]:
        raise ValueError("read current: drop beyond the load curve")
    return float(np.interp(drop, drops, currents))


def rail_time_constant(times, voltages, start):
    """Time from start for a step response to cover 1 - 1/e of its final move."""
    times, voltages = np.asarray(times, float), np.asarray(voltages, float)
    before = np.interp(start, times, voltages)
    final = voltages[-1]
    if abs(final - before) < 1e-6:
        raise ValueError("rail step: the rail did not move")
    target = before + (1 - math.exp(-1)) * (final - before)
    moved = (voltages - target) * math.copysign(1.0, final - before) >= 0
    after = np.nonzero(moved & (times > start))[0]
    if after.size == 0:
        raise ValueError("rail step: never reached 63%")
    index = after[0]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = voltages[index - 1], voltages[index]
    return float(t0 + (target - v0) * (t1 - t0) / (v1 - v0) - start)


def rail_signal(static_signal, rails, elapsed):
    """Rail signal a time `elapsed` after the source turned on.

    The static signal splits between the P and N rails in proportion to their loads,
    and each share rises with its own time constant."""
    if elapsed <= 0:
        return 0.0
    total = rails["r_p"] + rails["r_n"]
    share_p = rails["r_p"] / total
    return static_signal * (share_p * (1 - math.exp(-elapsed / rails["tau_p"]))
                            + (1 - share_p) * (1 - math.exp(-elapsed / rails["tau_n"])))


# DESTINATION

def preset_remainder(times, splits, held):
    """Split of a destination collapsed for `held` seconds with no signal, counted
    positive towards the copy. It starts at -VDD (the preset opposes the copy) and
    may swing past zero before it settles."""
    times, splits = np.asarray(times, float), np.asarray(splits, float)
    if held < times[0] or held > times[-1]:
        raise ValueError(f"collapse trace does not cover {held:.3e} s")
    return float(np.interp(held, times, splits))


def split_at_release(gain, signal, preset):
    """Destination split when wp closes: the signal's share and the preset's remainder."""
    return gain * signal + preset


def regeneration_time(tau, split_start, trip, gain=0.0, drive=None, horizon=10e-9):
    """Time for a released latch to carry its split from split_start to +trip or -trip.

    tau dD/dt = D + gain * S(t), with S(t) = drive(t) the rail signal still applied
    (the source conducts until rp closes). Returns (time, sign); time is None when
    the split stays inside the trip over the horizon."""
    if tau <= 0 or trip <= 0:
        raise ValueError("regeneration: tau and trip must be positive")
    if drive is None and split_start == 0:
        return None, 0
    if drive is None:
        if abs(split_start) >= trip:
            return 0.0, int(math.copysign(1, split_start))
        return tau * math.log(trip / abs(split_start)), int(math.copysign(1, split_start))
    step = tau / 200
    split, time = split_start, 0.0
    while time < horizon:
        if abs(split) >= trip:
            return time, int(math.copysign(1, split))
        split += step * (split + gain * drive(time)) / tau
        time += step
    return None, 0


def latch_time_constant(capacitance, transconductance):
    """Regeneration time constant of a cross-coupled pair at its metastable point."""
    if capacitance <= 0 or transconductance <= 0:
        raise ValueError("latch: capacitance and transconductance must be positive")
    return capacitance / transconductance


# STATISTICS

def combined_sigma(offset_sigma, noise_sigma):
    return math.hypot(offset_sigma, noise_sigma)


def log10_normal_tail(x):
    """log10 of P(Z > x) for a standard normal Z."""
    if x < 30:
        tail = 0.5 * math.erfc(x / math.sqrt(2))
        return max(math.log10(tail), LOG10_FLOOR) if tail > 0 else LOG10_FLOOR
    natural = -x * x / 2 - math.log(x * math.sqrt(2 * math.pi))
    return max(natural / math.log(10), LOG10_FLOOR)


def log10_copy_failure(margin, offset_mean, sigma):
    """A copy of either value fails when the destination's offset and noise outweigh
    the margin; the mean offset helps one value and hurts the other, so the worse is kept."""
    if sigma <= 0:
        raise ValueError("failure: sigma must be positive")
    worse = min(margin - offset_mean, margin + offset_mean)
    return log10_normal_tail(worse / sigma)


def six_sigma_signal(offset_mean, sigma):
    """Rail signal a data column's destination needs for 6 sigma."""
    return abs(offset_mean) + SIGMAS * sigma


def opposing_current(signal, rails):
    """Phantom current that takes the given rail signal from a copy."""
    return signal / (rails["r_p"] + rails["r_n"])
