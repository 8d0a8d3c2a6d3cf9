"""Event-driven sliding-mode model of the hopbridge loop."""

import math
from dataclasses import dataclass, field, fields, replace

import numpy as np


# board
@dataclass(frozen=True)
class Board:
    inductance: float = 10e-6
    dcr: float = 1.0
    coil_loss: float = 4.0e3        # parallel resistor giving Q = 30 at 1.4 MHz
    c_out: float = 1e-6
    c_couple: float = 220e-6
    r_load: float = 32.0
    r_path: float = 0.2             # switch-node bondwire plus the supply or ground bondwire


# corner parameters, all from transistor runs at the corner
# The offset and the range's lower edge, from VDDH/2, may be negative.
SIGNED = ("comp_offset_v", "cm_range_low_v")


@dataclass(frozen=True)
class Parameters:
    vdd: float
    sense_r_ohm: float
    sense_c_f: float
    ron_hs_ohm: float
    ron_ls_ohm: float
    diode_hs_v: float
    diode_ls_v: float
    ramp_slow_v_per_s: float
    ramp_fast_v_per_s: float
    comp_delay_rise_slow_s: float
    comp_delay_rise_fast_s: float
    comp_delay_fall_slow_s: float
    comp_delay_fall_fast_s: float
    drv_off_hs_s: float
    drv_off_ls_s: float
    dead_hs_ls_soft_s: float
    dead_hs_ls_hard_s: float
    dead_ls_hs_soft_s: float
    dead_ls_hs_hard_s: float
    blanking_s: float
    switch_node_c_f: float
    comp_offset_v: float
    threshold_lag_s: float
    comp_noise_audio_v: float
    comp_noise_wide_v: float
    cm_range_high_v: float
    cm_range_low_v: float
    max_on_hs_s: float
    max_on_ls_s: float

    @classmethod
    def from_dict(cls, values):
        """Take the parameters from a dict, refusing a missing, garbled or unphysical one."""
        taken = {}
        for item in fields(cls):
            if item.name not in values:
                raise ValueError(f"parameter {item.name} is missing")
            try:
                number = float(values[item.name])
            except (TypeError, ValueError):
                raise ValueError(f"parameter {item.name} is not a number: {values[item.name]!r}")
            if not math.isfinite(number):
                raise ValueError(f"parameter {item.name} is not finite: {number}")
            if item.name not in SIGNED and number < 0:
                raise ValueError(f"parameter {item.name} is negative: {number}")
            taken[item.name] = number
        for name in ("vdd", "sense_r_ohm", "sense_c_f", "ramp_slow_v_per_s", "ramp_fast_v_per_s"):
            if taken[name] <= 0:
                raise ValueError(f"parameter {name} must be positive")
        if taken["ramp_fast_v_per_s"] <= taken["ramp_slow_v_per_s"]:
            raise ValueError("the fast ramp must be steeper than the slow one")
        if not taken["cm_range_low_v"] < 0 < taken["cm_range_high_v"]:
            raise ValueError("the comparators' range must hold VDDH/2")
        for name in ("max_on_hs_s", "max_on_ls_s"):
            if taken[name] <= 0:
                raise ValueError(f"parameter {name} must be positive")
        return cls(**taken)

    def scaled_delays(self, factor):
        """Return a copy with every comparator and driver delay scaled (zeroed at 0)."""
        names = [item.name for item in fields(self)
                 if item.name.startswith(("comp_delay_", "drv_off_"))]
        return replace(self, **{name: getattr(self, name) * factor for name in names})


def ramp_delay(slope, slow, fast, delay_slow, delay_fast):
    """Comparator delay on a ramp, d = a + b / sqrt(slope), through the two timed slopes."""
    slope = max(abs(slope), 1e-3)
    if delay_slow == 0 and delay_fast == 0:
        return 0.0
    scale = (delay_slow - delay_fast) / (1 / math.sqrt(slow) - 1 / math.sqrt(fast))
    offset = delay_fast - scale / math.sqrt(fast)
    return max(offset + scale / math.sqrt(slope), 0.0)


# loop filter and stimulus
@dataclass(frozen=True)
class LoopFilter:
    """G(s) = gain (1 + w_zero / s)^2 from the output error to the band centre, in A/V."""
    gain: float = 0.63
    zero_hz: float = 20e3


@dataclass(frozen=True)
class Stimulus:
    duration: float
    band_top: float = 0.03          # thresholds above the output, open loop (V at 1 mV/mA)
    band_bottom: float = -0.03
    step_time: float = math.inf     # open loop: both thresholds move to the stepped band here
    step_top: float = 0.0
    step_bottom: float = 0.0
    closed_loop: bool = False
    band_half: float = 0.03         # closed loop: half the band around the filter's centre
    tone_v: float = 0.0             # closed loop: input amplitude, V peak
    tone_hz: float = 1e3
    supply_step_v: float = 0.0      # peak-to-peak square wave on VDDH
    supply_hz: float = 217.0
    noise: bool = True
    seed: int = 1
    sample_hz: float = 0.0          # output samples through the analyser filter; 0 for none
    settle: float = 0.0             # start of the recorded trips and samples


# state vector: the modal part, then the loop filter's two integrals
COIL, OUT, COUPLE, SENSE, TONE1, TONE2 = range(6)
ANALYSER = 6
MODAL = 10
FILTER1, FILTER2 = 10, 11
STATES = 12

# switch configurations
HS, LS, HS_DIODE, LS_DIODE = "hs", "ls", "hs_diode", "ls_diode"

BUTTERWORTH_Q = (0.5412, 1.3066)
ANALYSER_HZ = 50e3


@dataclass
class Trip:
    time: float
    edge: str          # "peak" or "valley"
    hard: bool
    threshold: float
    extremum: float
    coil: float = 0.0   # coil current at the same reversal
    forced: bool = False  # ended by the driver's maximum on-time, not by a comparator

    @property
    def excess(self):
        """Overshoot of the sense voltage beyond the programmed threshold."""
        if self.edge == "peak":
            return self.extremum - self.threshold
        return self.threshold - self.extremum


@dataclass
class Result:
    trips: list = field(default_factory=list)
    sample_times: np.ndarray = None
    samples: np.ndarray = None
    duration: float = 0.0

    def cycles(self, skipped, count, after=0.0):
        """The recorded trips of whole cycles, each a peak and the valley after it.

        Cycles are counted from the first valley trip at or after the given time, which turns the
        high side on. From rest that is the first recorded trip, so cycle k holds trips 2k + 1 and
        2k + 2, as a switch-node edge counts them.
        """
        first = next((index for index, trip in enumerate(self.trips)
                      if trip.edge == "valley" and trip.time >= after), None)
        if first is None:
            raise ValueError(f"no valley trip after {after:.4g} s")
        chosen = self.trips[first + 1 + 2 * skipped:first + 1 + 2 * (skipped + count)]
        if len(chosen) < 2 * count:
            raise ValueError(f"{len(chosen) // 2} cycles recorded, {count} needed")
        return Result(trips=chosen, duration=self.duration)

    def ripple(self):
        """Mean peak-to-peak coil current over the recorded cycles."""
        peaks = [trip.coil for trip in self.trips if trip.edge == "peak"]
        valleys = [trip.coil for trip in self.trips if trip.edge == "valley"]
        if min(len(peaks), len(valleys)) < 2:
            raise ValueError("fewer than two recorded cycles")
        return float(np.mean(peaks) - np.mean(valleys))

    def frequency(self):
        peaks = [trip.time for trip in self.trips if trip.edge == "peak"]
        if len(peaks) < 3:
            raise ValueError("fewer than three recorded peaks")
        return (len(peaks) - 1) / (peaks[-1] - peaks[0])

    def excess(self, hard):
        """Mean excess of the trips on hard or on soft edges."""
        chosen = [trip.excess for trip in self.trips if trip.hard == hard]
        if not chosen:
            raise ValueError(f"no {'hard' if hard else 'soft'} trips recorded")
        return float(np.mean(chosen))

    def trip_error(self, ring_hard=0.0, ring_soft=0.0):
        """Worst distance of any recorded trip's extremum from its programmed threshold."""
        if not self.trips:
            raise ValueError("no trips recorded")
        return max(abs(trip.excess + (ring_hard if trip.hard else ring_soft)) for trip in self.trips)


class System:
    """Linear network of one switch configuration at one supply, in modal form."""

    def __init__(self, a, u, current, current_source):
        self.eigenvalues, self.vectors = np.linalg.eig(a)
        self.inverse = np.linalg.inv(self.vectors)
        self.steady = np.linalg.solve(a, -u)
        self.current = current
        self.current_source = current_source
        error = np.zeros(MODAL)
        error[TONE1], error[OUT] = 1.0, -1.0
        self.error_row = error @ self.vectors


class Segment:
    """Exact solution from one state: x(t) = steady + V exp(L t) V^-1 (x0 - steady).

    The loop filter integrates e = tone - (out - vref) twice. Its integrals are taken in closed
    form over the same modes, so no integrator sits in the state matrix.
    """

    def __init__(self, system, state, vref):
        self.system = system
        self.state = state
        self.modes = system.inverse @ (state[:MODAL] - system.steady)
        self.error_steady = system.steady[TONE1] - system.steady[OUT] + vref
        self.error_modes = system.error_row * self.modes
        lam = system.eigenvalues
        self.error_once = self.error_modes / lam
        self.error_twice = self.error_modes / (lam * lam)
        self.once_sum = self.error_once.sum()
        self.twice_sum = self.error_twice.sum()

    def at(self, t):
        system = self.system
        z = np.exp(system.eigenvalues * t)
        x = np.empty(STATES)
        x[:MODAL] = (system.steady + system.vectors @ (z * self.modes)).real
        once = self.error_steady * t + (self.error_once @ z - self.once_sum).real
        twice = (0.5 * self.error_steady * t * t
                 + (self.error_twice @ z - self.twice_sum - t * self.once_sum).real)
        x[FILTER1] = self.state[FILTER1] + once
        x[FILTER2] = self.state[FILTER2] + self.state[FILTER1] * t + twice
        return x

    def sense_rate(self, t):
        system = self.system
        row = system.vectors[SENSE] * self.modes * system.eigenvalues
        return float((row @ np.exp(system.eigenvalues * t)).real)


class Loop:
    """The bridge, its sense network and both comparators, solved exactly between events."""

    def __init__(self, parameters, stimulus, board=Board(), loop_filter=LoopFilter()):
        self.p = parameters
        self.s = stimulus
        self.board = board
        self.filter = loop_filter
        self.vref = parameters.vdd / 2
        self.rng = np.random.default_rng(stimulus.seed)
        self.systems = {}
        self.build_noise()

    # linear network for one switch configuration and supply
    def system(self, config, vdd):
        key = (config, vdd)
        if key in self.systems:
            return self.systems[key]
        b, p = self.board, self.p
        source, path = {
            HS: (vdd, p.ron_hs_ohm + b.r_path),
            LS: (0.0, p.ron_ls_ohm + b.r_path),
            HS_DIODE: (vdd + p.diode_hs_v, b.r_path),
            LS_DIODE: (-p.diode_ls_v, b.r_path),
        }[config]
        a = np.zeros((MODAL, MODAL))
        u = np.zeros(MODAL)

        # switch-node current: i = (iL + (source - out) / Rq) / (1 + (path + dcr) / Rq)
        share = 1 / (1 + (path + b.dcr) / b.coil_loss)
        current = np.zeros(MODAL)
        current[COIL] = share
        current[OUT] = -share / b.coil_loss
        current_source = share * source / b.coil_loss

        # coil: L diL/dt = source - out - (path + dcr) i
        a[COIL] = -(path + b.dcr) * current / b.inductance
        a[COIL, OUT] -= 1 / b.inductance
        u[COIL] = (source - (path + b.dcr) * current_source) / b.inductance

        # output capacitor and the coupled load
        a[OUT] = current / b.c_out
        a[OUT, OUT] -= 1 / (b.r_load * b.c_out)
        a[OUT, COUPLE] += 1 / (b.r_load * b.c_out)
        u[OUT] = current_source / b.c_out
        a[COUPLE, OUT] = 1 / (b.r_load * b.c_couple)
        a[COUPLE, COUPLE] = -1 / (b.r_load * b.c_couple)

        # sense: RC dvs/dt = (source - path i) - out - vs
        tau = p.sense_r_ohm * p.sense_c_f
        a[SENSE] = -path * current / tau
        a[SENSE, OUT] -= 1 / tau
        a[SENSE, SENSE] -= 1 / tau
        u[SENSE] = (source - path * current_source) / tau

        # input tone
        omega = 2 * math.pi * self.s.tone_hz
        a[TONE1, TONE2] = omega
        a[TONE2, TONE1] = -omega

        # analyser filter on the load voltage, two Butterworth sections
        w0 = 2 * math.pi * ANALYSER_HZ
        for section, q in enumerate(BUTTERWORTH_Q):
            low, rate = ANALYSER + 2 * section, ANALYSER + 2 * section + 1
            a[low, rate] = 1
            a[rate, low] = -w0 * w0
            a[rate, rate] = -w0 / q
            if section == 0:
                a[rate, OUT] = w0 * w0
                a[rate, COUPLE] = -w0 * w0
            else:
                a[rate, ANALYSER] = w0 * w0

        system = System(a, u, current, current_source)
        self.systems[key] = system
        return system

    # thresholds: centre = K (e + 2 w y1 + w^2 y2), with y1 and y2 the integrals of e
    def threshold(self, state, edge, time):
        """Programmed threshold on the sense voltage (1 V/A), open or closed loop."""
        if not self.s.closed_loop:
            top, bottom = self.band(time)
            return top if edge == "peak" else bottom
        k, w = self.filter.gain, 2 * math.pi * self.filter.zero_hz
        error = state[TONE1] - state[OUT] + self.vref
        half = self.s.band_half if edge == "peak" else -self.s.band_half
        return k * (error + 2 * w * state[FILTER1] + w * w * state[FILTER2]) + half

    def band(self, time):
        """Open-loop thresholds in force at a time, before or after the step."""
        if time >= self.s.step_time:
            return self.s.step_top, self.s.step_bottom
        return self.s.band_top, self.s.band_bottom

    def next_threshold_edge(self, time):
        """The next time at which a supply edge or the band's step changes a trip level."""
        edge = self.next_supply_edge(time)
        return min(edge, self.s.step_time) if time < self.s.step_time else edge

    def supply(self, time):
        if self.s.supply_step_v == 0:
            return self.p.vdd
        phase = (time * self.s.supply_hz) % 1.0
        return self.p.vdd + (0.5 if phase < 0.5 else -0.5) * self.s.supply_step_v

    def next_supply_edge(self, time):
        if self.s.supply_step_v == 0:
            return math.inf
        half = 0.5 / self.s.supply_hz
        return (math.floor(time / half + 1e-9) + 1) * half

    # comparator noise: slow part shared by nearby trips, fast part new at each trip
    def build_noise(self):
        self.noise_rate = 50e3
        if not self.s.noise:
            self.noise_slow = None
            self.noise_fast = 0.0
            return
        count = int(self.s.duration * self.noise_rate) + 2
        audio = self.p.comp_noise_audio_v * math.sqrt(self.noise_rate / 2 / (20e3 - 20))
        self.noise_slow = self.rng.normal(0.0, audio, count)
        self.noise_fast = math.sqrt(max(self.p.comp_noise_wide_v ** 2 - self.p.comp_noise_audio_v ** 2, 0.0))

    def trip_noise(self, time):
        if self.noise_slow is None:
            return 0.0
        position = time * self.noise_rate
        index = min(int(position), len(self.noise_slow) - 2)
        share = position - index
        slow = (1 - share) * self.noise_slow[index] + share * self.noise_slow[index + 1]
        return slow + self.rng.normal(0.0, self.noise_fast)

    # crossing search inside one linear segment
    def find_crossing(self, segment, span, edge, level_shift, band):
        """First time in [0, span] where the sense voltage reaches its comparator's trip level."""
        if span <= 0:
            return None

        # distance to the trip level: g(t) = c0 + c1 t + c2 t^2 + Re(sum a exp(lambda t))
        system = segment.system
        lam = system.eigenvalues
        sign = 1.0 if edge == "peak" else -1.0
        # The threshold pins lag their sources by R C, so a moving output node shifts both trip
        # levels by lag x d(out)/dt; the sense's own drag on the pins is in the ramp delays.
        weights = (system.vectors[SENSE] + self.p.threshold_lag_s * system.vectors[OUT] * lam) * segment.modes
        c0 = system.steady[SENSE] - level_shift
        c1 = c2 = 0.0
        if self.s.closed_loop:
            k, w = self.filter.gain, 2 * math.pi * self.filter.zero_hz
            y1, y2 = segment.state[FILTER1], segment.state[FILTER2]
            weights = (weights - k * segment.error_modes - 2 * w * k * segment.error_once
                       - w * w * k * segment.error_twice)
            c0 -= (k * segment.error_steady + 2 * w * k * (y1 - segment.once_sum.real)
                   + w * w * k * (y2 - segment.twice_sum.real)
                   + (self.s.band_half if edge == "peak" else -self.s.band_half))
            c1 = -2 * w * k * segment.error_steady - w * w * k * (y1 - segment.once_sum.real)
            c2 = -0.5 * w * w * k * segment.error_steady
        else:
            c0 -= band[0] if edge == "peak" else band[1]
        rates = weights * lam

        def distance(t):
            return sign * (c0 + c1 * t + c2 * t * t + float((weights @ np.exp(lam * t)).real))

        def approach(t):
            return sign * (c1 + 2 * c2 * t + float((rates @ np.exp(lam * t)).real))

        # The sense voltage is monotonic inside one switch configuration, so a step aimed
        # just past the linear prediction cannot jump over a crossing.
        last_t, last_g = 0.0, distance(0.0)
        if last_g >= 0:
            return 0.0
        t = 0.0
        while True:
            if t >= span:
                return None
            speed = approach(t)
            jump = -last_g / speed * 1.02 + 1e-12 if speed > 0 else 50e-9
            t = min(t + min(jump, 2e-6), span)
            g = distance(t)
            if g >= 0:
                break
            last_t, last_g = t, g

        # Newton inside the bracket, bisection where Newton leaves it
        low, high = last_t, t
        guess = high - g * (high - low) / (g - last_g)
        for _ in range(40):
            value = distance(guess)
            if abs(value) < 1e-9 or high - low < 1e-13:
                break
            if value > 0:
                high = guess
            else:
                low = guess
            speed = approach(guess)
            newton = guess - value / speed if speed > 0 else None
            guess = newton if newton is not None and low < newton < high else 0.5 * (low + high)
        return guess

    # run
    def run(self, state=None):
        p, s = self.p, self.s
        result = Result(duration=s.duration)
        state = self.initial_state() if state is None else state
        time = 0.0
        config = LS
        edge = "valley"                       # the comparator that acts next
        mask_end = 0.0
        on_since = 0.0                        # the on side's interval, which its timer bounds
        sample_times = np.arange(s.settle, s.duration, 1 / s.sample_hz) if s.sample_hz > 0 else np.zeros(0)
        samples = np.zeros(len(sample_times))
        next_sample = 0

        def advance(config, state, time, until, segment=None):
            """Move through one configuration to a fixed time, sampling and honouring supply edges."""
            nonlocal next_sample
            while time < until:
                boundary = min(self.next_supply_edge(time), until)
                if segment is None:
                    segment = Segment(self.system(config, self.supply(time)), state, self.vref)
                while next_sample < len(sample_times) and sample_times[next_sample] <= boundary:
                    samples[next_sample] = segment.at(sample_times[next_sample] - time)[ANALYSER]
                    next_sample += 1
                state = segment.at(boundary - time)
                time = boundary
                segment = None
            return state, time

        while time < s.duration:
            # search for the acting comparator's crossing, segment by segment
            # peak trips at SNS = VTHP + offset, valley at SNS = VTHV - offset (offset as INP - INN)
            # A comparator whose common mode, the output, has left its range never trips, and
            # the driver's timer ends the interval instead.
            shift = p.comp_offset_v + self.trip_noise(time)
            level_shift = shift if edge == "peak" else -shift
            timer_end = on_since + (p.max_on_hs_s if edge == "peak" else p.max_on_ls_s)
            found = None
            while found is None and time < min(timer_end, s.duration):
                stop = min(self.next_threshold_edge(time), timer_end, s.duration)
                segment = Segment(self.system(config, self.supply(time)), state, self.vref)
                if self.in_range(state):
                    found = self.find_crossing(segment, stop - time, edge, level_shift, self.band(time))
                    if found is not None and not self.in_range(segment.at(found)):
                        found = None
                if found is None:
                    state, time = advance(config, state, time, stop, segment)
            if time >= s.duration:
                break
            forced = found is None
            if not forced:
                slope = abs(segment.sense_rate(found))
                state, time = advance(config, state, time, time + found, segment)
            threshold_at_trip = self.threshold(state, edge, time)

            # comparator and driver delays, then the outgoing switch turns off
            # A crossing inside the blanking window acts once the window closes.
            if forced:
                latch = time
                off = latch + (p.drv_off_hs_s if edge == "peak" else p.drv_off_ls_s)
            elif edge == "peak":
                delay = ramp_delay(slope, p.ramp_slow_v_per_s, p.ramp_fast_v_per_s,
                                   p.comp_delay_rise_slow_s, p.comp_delay_rise_fast_s)
                latch = max(time + delay, mask_end)
                off = latch + p.drv_off_hs_s
            else:
                delay = ramp_delay(slope, p.ramp_slow_v_per_s, p.ramp_fast_v_per_s,
                                   p.comp_delay_fall_slow_s, p.comp_delay_fall_fast_s)
                latch = max(time + delay, mask_end)
                off = latch + p.drv_off_ls_s
            state, time = advance(config, state, time, min(off, s.duration))
            if time >= s.duration:
                break
            supply = self.supply(time)
            system = self.system(config, supply)
            switch_current = float(system.current @ state[:MODAL] + system.current_source)
            coil_at_off = state[COIL]

            # dead time: the coil current swings the node to the far diode if it can within the
            # dead time (soft edge); otherwise the node stays at its rail, on the near diode where
            # the current flows that way, until the incoming switch pulls it over (hard edge)
            if edge == "peak":
                near, near_diode, far, incoming = HS, HS_DIODE, LS_DIODE, LS
                toward, far_drop = switch_current > 0, p.diode_ls_v
                dead_soft, dead_hard = p.dead_hs_ls_soft_s, p.dead_hs_ls_hard_s
            else:
                near, near_diode, far, incoming = LS, LS_DIODE, HS_DIODE, HS
                toward, far_drop = switch_current < 0, p.diode_hs_v
                dead_soft, dead_hard = p.dead_ls_hs_soft_s, p.dead_ls_hs_hard_s
            swing = p.switch_node_c_f * (supply + far_drop) / max(abs(switch_current), 1e-9)
            hard = not toward or swing > dead_soft
            end = time + (dead_hard if hard else dead_soft)

            # A swing counts as a step at its middle, which integrates to the same sense.
            if hard:
                state, time = advance(near if toward else near_diode, state, time, min(end, s.duration))
            else:
                state, time = advance(near, state, time, min(time + 0.5 * swing, s.duration))
                sense_at_swing = state[SENSE]
                state, time = advance(far, state, time, min(end, s.duration))
            config = incoming
            on_since = time

            # the extremum is where the switch node reverses the sense slope
            extremum = state[SENSE] if hard else sense_at_swing
            if edge == "peak":
                coil_extremum = max(coil_at_off, state[COIL])
            else:
                coil_extremum = min(coil_at_off, state[COIL])
            if time >= s.settle:
                result.trips.append(Trip(time, edge, hard, threshold_at_trip, extremum, coil_extremum,
                                         forced))

            mask_end = latch + p.blanking_s
            edge = "valley" if edge == "peak" else "peak"

        result.sample_times = sample_times
        result.samples = samples
        return result

    def in_range(self, state):
        """Whether the output, the comparators' common mode, lies inside their input range."""
        shift = state[OUT] - self.vref
        return self.p.cm_range_low_v <= shift <= self.p.cm_range_high_v

    def initial_state(self):
        """Output at VDDH/2 and the coil at the valley threshold, or on the tone's steady state."""
        state = np.zeros(STATES)
        state[OUT] = self.vref
        state[COUPLE] = self.vref
        if self.s.closed_loop:
            self.settle_tone(state)
        else:
            state[COIL] = self.s.band_bottom / self.board.dcr
            state[SENSE] = self.s.band_bottom
        return state

    def settle_tone(self, state):
        """Start the output, coupling capacitor and coil on the tone's steady state (phasors)."""
        b = self.board
        omega = 2 * math.pi * self.s.tone_hz
        state[TONE1] = 0.0
        state[TONE2] = self.s.tone_v
        out = -1j * self.s.tone_v                      # A sin(wt) at t = 0
        load_current = out / (b.r_load + 1 / (1j * omega * b.c_couple))
        couple = load_current / (1j * omega * b.c_couple)
        coil = out * 1j * omega * b.c_out + load_current
        state[OUT] = self.vref + out.real
        state[COUPLE] = self.vref + couple.real
        state[COIL] = coil.real
        state[SENSE] = coil.real * b.dcr


# audio figures from the analyser's samples
def spectrum(samples, rate):
    """Single-sided amplitude spectrum with a Blackman-Harris window, in V peak."""
    count = len(samples)
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count)
              + 0.14128 * np.cos(4 * np.pi * n / count) - 0.01168 * np.cos(6 * np.pi * n / count))
    values = np.fft.rfft((samples - np.mean(samples)) * window)
    amplitude = 2 * np.abs(values) / np.sum(window)
    frequencies = np.fft.rfftfreq(count, 1 / rate)
    return frequencies, amplitude


def band_power(frequencies, amplitude, low=20.0, high=20e3, exclude=None, width=5):
    """Mean-square voltage in a band from a windowed amplitude spectrum (noise bandwidth 2.0 bins)."""
    keep = (frequencies >= low) & (frequencies <= high)
    if exclude is not None:
        spacing = frequencies[1] - frequencies[0]
        for centre in exclude:
            keep &= np.abs(frequencies - centre) > width * spacing
    return float(np.sum((amplitude[keep] / math.sqrt(2)) ** 2) / 2.0044)


def thd_n_db(samples, rate, fundamental):
    frequencies, amplitude = spectrum(samples, rate)
    index = int(round(fundamental / (frequencies[1] - frequencies[0])))
    signal = float(np.max(amplitude[index - 2:index + 3]))
    rest = band_power(frequencies, amplitude, exclude=[fundamental])
    return 20 * math.log10(math.sqrt(rest) / (signal / math.sqrt(2)))


def tone_amplitude(samples, rate, frequency):
    """Amplitude of one tone by correlation over a whole number of its periods."""
    t = np.arange(len(samples)) / rate
    periods = math.floor(len(samples) / rate * frequency)
    if periods < 1:
        raise ValueError("record shorter than one period")
    count = int(round(periods / frequency * rate))
    t, values = t[:count], samples[:count] - np.mean(samples[:count])
    in_phase = 2 * np.mean(values * np.sin(2 * np.pi * frequency * t))
    quadrature = 2 * np.mean(values * np.cos(2 * np.pi * frequency * t))
    return math.hypot(in_phase, quadrature)


def band_noise(samples, rate):
    """Rms voltage from 20 Hz to 20 kHz."""
    frequencies, amplitude = spectrum(samples, rate)
    return math.sqrt(band_power(frequencies, amplitude))
