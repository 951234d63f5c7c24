"""Read access, copy failure and the search's code, from one corner's parameters."""

import math

import numpy as np

from . import copy

WORST_OF_16 = 1.766          # expected largest of 16 standard normal draws
GUARD_STEPS = 1
KINDS = {"flip": 1.0, "unchanged": -1.0}   # sign of the destination's own part


class Corner:
    """The parameters of one corner, with the lookups the copy needs."""

    def __init__(self, parameters):
        self.p = parameters
        self.vdd = parameters["vdd"]
        self.rails = parameters["rails"]
        self.dest = parameters["destination"]
        self.periphery = parameters["periphery"]
        self.read_levels = parameters["read_levels"]
        self.write_levels = parameters["write_levels_code"]
        self.offset_mean = parameters["offset"]["offset_mean"]
        self.search_levels = parameters.get("search_levels", self.read_levels)
        self.noise_run = self.noise_at_top()
        self.noise_sigma = self.referred_noise()
        self.noise_used = self.noise_sigma is not None
        noise = self.noise_sigma if self.noise_used else 0.0
        self.sigma = copy.combined_sigma(parameters["offset"]["offset_sigma"], noise)
        self.trip = self.vdd / 2

    def noise_at_top(self):
        """The noise run nearest the top write level, at which every copy is made."""
        runs = self.p["noise"].get("levels", [self.p["noise"]])
        top = self.write_levels[-1]
        return min(runs, key=lambda run: abs(run["write_level"] - top))

    def referred_noise(self):
        """Split noise of the collapsed destination in rail signal.

        The split noise at release is the collapsed nodes' own kT/C, which the latch
        then carries exactly as it carries a split made by the copy, so it is referred
        through the decision's whole gain g_w + g_h. Through the collapsed gain alone
        it read 48 to 717 mV at -40 C, where the collapsed gain is a few hundredths."""
        per = self.periphery
        gain = self.gain_at(self.write_levels[-1], per["t_wp_close"] - per["t_wp_open"]) + self.dest["drive_gain"]
        split = self.noise_run.get("noise_split")
        if gain <= 0 or split is None:
            return None
        return split / gain

    # SOURCE

    def static_signal(self, read_level):
        return float(np.interp(read_level, self.rails["source_level"], self.rails["read_signal"]))

    def iocell_signal(self, read_level):
        return float(np.interp(read_level, self.rails["source_level"], self.rails["iocell_signal"]))

    def read_current(self, read_level):
        drop = float(np.interp(read_level, self.rails["source_level"], self.rails["read_drop_p"]))
        return copy.read_current(max(drop, 0.0), self.rails["load_current"], self.rails["load_drop_p"])

    def line_time(self, read_level):
        """Clock to the source line at 90% of its level, between the codes' runs."""
        return float(np.interp(read_level, self.read_levels, self.periphery["t_line"]))

    # DESTINATION

    def traced(self, write_level, key):
        """A destination figure at the write level, between the traced levels."""
        levels = self.dest["write_levels"]
        values = self.dest[key]
        return float(np.interp(write_level, levels, values))

    def preset_split(self, write_level, held):
        """Split left of the preset after `held` seconds at the write level, negative
        while it still opposes the copy, between the two nearest traces."""
        levels = self.dest["write_levels"]
        splits = [copy.preset_remainder(trace["time"], trace["split"], held) for trace in self.dest["collapse"]]
        return float(np.interp(write_level, levels, splits))

    def push_at(self, write_level, held):
        """Rail signal of the destination's own collapse current after `held` seconds
        at the write level, positive towards the value it did not hold."""
        levels = self.dest["write_levels"]
        pushes = self.dest.get("push")
        if pushes is None:
            return 0.0
        return float(np.interp(write_level, levels, [np.interp(held, trace["time"], trace["signal"])
                                                     for trace in pushes]))

    def gain_at(self, write_level, held):
        """Collapsed gain after `held` seconds at the write level, from the steady
        phantom current's traces: the stage is still collapsing when wp closes."""
        rails = self.rails
        gains = [float(np.interp(held, trace["time"], trace["ohm"])) / (rails["r_p"] + rails["r_n"])
                 for trace in self.dest["transimpedance"]]
        return float(np.interp(write_level, self.dest["write_levels"], gains))

    # ONE COPY

    def copy_state(self, read_level, write_level, opposing=0.0, kind="flip"):
        """Rail signals of one copy at wp closing. The source starts when its line
        is up, the opposing path with the row enable, so at slow lines it leads.

        A destination that already holds the value read (kind "unchanged") keeps the
        mirror image of a flipping one's remainder, and its own collapse current
        pushes its rails towards the other value, against the copy."""
        sign = KINDS[kind]
        per = self.periphery
        wp = per["t_wp_close"] - per["t_wp_open"]
        source = self.static_signal(read_level)
        elapsed = per["t_wp_close"] - self.line_time(read_level)
        elapsed_opposing = per["t_wp_close"] - per["t_enable"]
        signal = (copy.rail_signal(source, self.rails, elapsed)
                  - copy.rail_signal(opposing, self.rails, elapsed_opposing))
        return {"static": source, "elapsed": elapsed, "opposing": opposing,
                "elapsed_opposing": elapsed_opposing, "signal": signal,
                "gain": self.gain_at(write_level, wp),
                "drive_gain": self.dest["drive_gain"],
                "preset": sign * self.preset_split(write_level, wp),
                "push": sign * self.push_at(write_level, wp)}

    def push_left(self, state, time):
        """The push at release dying away on the rails, with their own time constants."""
        rails = self.rails
        share_p = rails["r_p"] / (rails["r_p"] + rails["r_n"])
        return state["push"] * (share_p * math.exp(-time / rails["tau_p"])
                                + (1 - share_p) * math.exp(-time / rails["tau_n"]))

    def drive(self, state, time):
        """Rail signal a time after release, with the source and the opposing path
        still on and the destination's push dying away."""
        return (copy.rail_signal(state["static"], self.rails, state["elapsed"] + time)
                - copy.rail_signal(state["opposing"], self.rails, state["elapsed_opposing"] + time)
                + self.push_left(state, time))

    def late_share(self, elapsed):
        """Share of a rail signal that arrives after release, weighted by the latch's
        memory exp(-t/tau)."""
        tau = self.dest["tau_regeneration"]
        rails = self.rails
        total = rails["r_p"] + rails["r_n"]
        late = 0.0
        for resistance, tau_rail in ((rails["r_p"], rails["tau_p"]), (rails["r_n"], rails["tau_n"])):
            late += resistance / total * math.exp(-max(elapsed, 0) / tau_rail) * tau_rail / (tau_rail + tau)
        return late

    def held_signal(self, state):
        """The drive after release, weighted by exp(-t/tau). The push at release is
        all late, so it counts with the late share of a signal that has just begun."""
        return (state["static"] * (1 - self.late_share(state["elapsed"]))
                - state["opposing"] * (1 - self.late_share(state["elapsed_opposing"]))
                + state["push"] * self.late_share(0.0))

    def decision_signal(self, state):
        """Destination offset that the copy still survives, in rail signal.

        With the offset e acting before and after release, the released latch ends on
        the copy's side when g_w (S_release - e) + preset + g_h (S_held - e) > 0, g_w the
        collapsed gain at wp closing and g_h the drive gain of the released latch."""
        g_w, g_h = state["gain"], state["drive_gain"]
        if g_w + g_h <= 0:
            return -math.inf
        return (g_w * state["signal"] + state["preset"] + g_h * self.held_signal(state)) / (g_w + g_h)

    def decided_time(self, state, offset=0.0):
        """Time from release until the destination's split reaches the trip, or None."""
        drive = lambda t: self.drive(state, t) - offset
        start = copy.split_at_release(state["gain"], state["signal"] - offset, state["preset"])
        time, sign = copy.regeneration_time(self.dest["tau_regeneration"], start, self.trip, state["drive_gain"], drive)
        return time if sign > 0 else None

    # READ ACCESS

    def read_access(self, read_level, write_level, kinds=tuple(KINDS)):
        """Clock edge to dout, the later of the kinds given. q_en opens when the timing
        replica, whose copy always flips, has regenerated as a nominal copy; the
        slowest of 16 data columns may come later."""
        per = self.periphery
        if per["t_detect"] is None:
            return None
        replica = self.decided_time(self.copy_state(read_level, write_level))
        if replica is None:
            return None
        q_en = per["t_wp_close"] + replica + per["t_detect"]
        latest = q_en
        for kind in kinds:
            state = self.copy_state(read_level, write_level, kind=kind)
            worst = self.decided_time(state, abs(self.offset_mean) + WORST_OF_16 * self.p["offset"]["offset_sigma"])
            if worst is None:
                return None
            latest = max(latest, per["t_wp_close"] + worst)
        return latest + per["t_latch"]

    # FAILURE

    def log10_failure(self, read_level, write_level):
        """The likelier failure of the two kinds of read."""
        return max(copy.log10_copy_failure(self.decision_signal(self.copy_state(read_level, write_level, kind=kind)),
                                           self.offset_mean, self.sigma)
                   for kind in KINDS)

    # SEARCH

    def replica_passes(self, code, kind=None):
        """The search's copies of one kind at this code beat the opposing path: its
        read through the linear copy with the replica's mean offset, and the two
        writes by the IOcell's signal against the phantom source at steady state.
        Without a kind, both kinds must pass, as the search asks of a code."""
        if kind is None:
            return all(self.replica_passes(code, each) for each in KINDS)
        read_level, write_level = self.search_levels[code], self.write_levels[-1]
        opposing = self.rails["opposing_signal"]
        state = self.copy_state(read_level, write_level, opposing, kind)
        reads = self.decision_signal(state) > abs(self.offset_mean)
        writes = self.iocell_signal(read_level) > opposing
        return reads and writes

    def settled_code(self):
        """The code the search stops at: the first at which both kinds pass, one
        guard step up."""
        for code in range(8):
            if self.replica_passes(code):
                return min(code + GUARD_STEPS, 7), False
        return 7, True

    # SUMMARY

    def six_sigma(self):
        signal = copy.six_sigma_signal(self.offset_mean, self.sigma)
        return signal, copy.opposing_current(signal, self.rails)
