"""Discrete-time phase model"""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

TAPS = 64
LOCK_WINDOW_S = 40e-12
# cycles over which tap 8 must stay on a reference edge for a lock at the wrong delay to count
SETTLED_CYCLES = 64
# lockdet's early and late window, trimmed to 40 ps at tt
LOCKDET_WINDOW_S = 40e-12
# div8 toggles on every fourth falling edge of ref_i once rst_n is high, so clk8 first rises on
# the fourth falling edge after enable (loop bench, every corner)
CLK8_FIRST_FALL = 4
CLK8_RATIO = 8


class PhaseError(ValueError):
    pass


def _finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise PhaseError(f"{name} must be a number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise PhaseError(f"{name} must be {'positive and ' if positive else ''}finite, not {value}")
    return value


# ---- controller constants, read from the RTL

@dataclass(frozen=True)
class Controller:
    bias_cycles: int
    preset_cycles: int
    lock_samples: int
    loss_samples: int
    thresholds: tuple      # least count of bands 1 to 7
    first_index: int       # encoder's lowest index for the 1-to-0 step
    vote_depth: int
    vote_majority: int
    sync_stages: int

    @classmethod
    def from_rtl(cls, folder=RTL):
        folder = Path(folder)
        ctrl = _read(folder / "flaquad_ctrl.sv")
        encoder = _read(folder / "flaquad_encoder.sv")
        vote = _read(folder / "flaquad_vote.sv")
        sync = _read(folder / "flaquad_sync.sv")
        ints = {name: _int_parameter(ctrl, name) for name in
                ("BiasCycles", "PresetCycles", "LockSamples", "LossSamples")}
        sync_width = re.search(r"logic\s*\[(\d+):0\]\s*sync_q", sync)
        if not sync_width:
            raise PhaseError("flaquad_sync.sv: no sync_q register")
        return cls(
            bias_cycles=ints["BiasCycles"], preset_cycles=ints["PresetCycles"],
            lock_samples=ints["LockSamples"], loss_samples=ints["LossSamples"],
            thresholds=band_thresholds(ctrl),
            first_index=_int_parameter(encoder, "FirstIndex"),
            vote_depth=_int_parameter(vote, "Depth"), vote_majority=_int_parameter(vote, "Majority"),
            sync_stages=int(sync_width.group(1)) + 1,
        )


def _read(path):
    if not Path(path).exists():
        raise PhaseError(f"no controller source {path}")
    return Path(path).read_text()


def _int_parameter(text, name):
    found = re.search(rf"\b(?:local)?param(?:eter)?\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
    if not found:
        raise PhaseError(f"no integer parameter {name} in the controller source")
    return int(found.group(1))


def band_thresholds(ctrl_text):
    """Least count of bands 1 to 7 from the shipped BandThresholds default, band 7 written first."""
    found = re.search(r"parameter\s+logic\s*\[41:0\]\s*BandThresholds\s*=\s*\{([^}]*)\}", ctrl_text)
    if not found:
        raise PhaseError("no BandThresholds parameter in flaquad_ctrl.sv")
    values = re.findall(r"6'd(\d+)", found.group(1))
    if len(values) != 7:
        raise PhaseError(f"BandThresholds holds {len(values)} thresholds, 7 expected")
    thresholds = tuple(int(v) for v in reversed(values))
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])) or thresholds[-1] > 63:
        raise PhaseError(f"band thresholds {thresholds} do not rise within six bits")
    return thresholds


# ---- detector: 64 cells sampled on the reference's rising edge

def encode(bits, first_index):
    """(found, count) of flaquad_encoder: the first 1-to-0 step at index first_index or above that
    follows a 0-to-1 step, bit 0 first."""
    bits = [int(b) for b in bits]
    if len(bits) != TAPS or any(b not in (0, 1) for b in bits):
        raise PhaseError(f"expected {TAPS} bits of 0 or 1")
    rise_seen = False
    for i in range(1, TAPS):
        if i >= first_index and rise_seen and bits[i - 1] == 1 and bits[i] == 0:
            return True, i
        if bits[i - 1] == 0 and bits[i] == 1:
            rise_seen = True
    return False, 0


@dataclass(frozen=True)
class DetectorTiming:
    head_rise_s: float     # reference rising to tap 0 rising
    cell_rise_s: float
    head_fall_s: float
    cell_fall_s: float
    clock_s: float         # reference rising to the flop clock

    @classmethod
    def fit(cls, tap_rise_s, tap_fall_s, clock_s):
        """Straight-line fit of tap delays (tap 0 first) from the reference's own edge."""
        rise = np.asarray(tap_rise_s, dtype=float)
        fall = np.asarray(tap_fall_s, dtype=float)
        if rise.size < 4 or rise.shape != fall.shape or not np.all(np.isfinite(rise)) \
                or not np.all(np.isfinite(fall)):
            raise PhaseError("need four or more tap delays of each edge")
        index = np.arange(rise.size)
        cell_rise, head_rise = np.polyfit(index, rise, 1)
        cell_fall, head_fall = np.polyfit(index, fall, 1)
        if cell_rise <= 0 or cell_fall <= 0:
            raise PhaseError("detector tap delays do not grow along the line")
        return cls(float(head_rise), float(cell_rise), float(head_fall), float(cell_fall),
                   _finite("clock delay", clock_s))

    def bits(self, period_s, duty=0.5):
        """Flop outputs in steady state: tap i is high when the last edge to pass it before the
        flop clock was a rising one."""
        sample = period_s + self.clock_s
        out = []
        for i in range(TAPS):
            rise = self.head_rise_s + i * self.cell_rise_s
            fall = duty * period_s + self.head_fall_s + i * self.cell_fall_s
            last_rise = rise + math.floor((sample - rise) / period_s) * period_s
            last_fall = fall + math.floor((sample - fall) / period_s) * period_s
            out.append(1 if last_rise > last_fall else 0)
        return out

    def count(self, period_s, first_index, duty=0.5):
        return encode(self.bits(period_s, duty), first_index)


def band_pick(count, thresholds):
    """flaquad_band: the highest band whose threshold the count reaches."""
    band = 0
    for b, least in enumerate(thresholds, start=1):
        if count >= least:
            band = b
    return band


# ---- controller mirror, one step a clk8 rising edge

def clean_bits(bits):
    """flaquad_ctrl's bubble filter: each bit but the two end ones becomes the majority of itself
    and its two neighbours."""
    bits = [int(b) for b in bits]
    middle = [1 if bits[i - 1] + bits[i] + bits[i + 1] >= 2 else 0 for i in range(1, len(bits) - 1)]
    return [bits[0]] + middle + [bits[-1]]


@dataclass
class Sequencer:
    """flaquad_ctrl's start-up and acquisition path with the register port at its reset values
    and the reference present: synchroniser, input flops, bubble filter, encoder, vote, band table
    and flaquad_seq, with every register updated at once on each clk8 edge.

    forced_band acts as CTRL.force with that band: the table is skipped and the band never steps.
    start_band replaces the band at the first choice, as an upset of the band register would, while
    the table's pick is kept for the re-pick after the first flag."""
    ctrl: Controller
    forced_band: int = None
    start_band: int = None

    sync: int = 0
    state: str = "off"
    band: int = 0
    wait: int = 0
    good: int = 0
    bad: int = 0
    harm_last: bool = False
    stepped: bool = False
    step_up: bool = False
    reversed: bool = False
    pick: int = 0
    repick_armed: bool = False
    blank: bool = False
    preset_age: int = 0
    history: list = field(default_factory=list)
    inputs: dict = field(default_factory=lambda: dict(bits=[0] * TAPS, fresh=False, hi=False, lo=False,
                                                      early=False, late=False, harm=False))
    flags: dict = field(default_factory=lambda: dict(lost=False, rail=False, band_gap=False, harm=False,
                                                     no_transition=False))
    run: bool = False
    preset: bool = True
    td_en: bool = False
    bias_en: bool = False
    lock: bool = False

    @property
    def rail(self):
        return self.flags["rail"]

    @property
    def lost(self):
        return self.flags["lost"]

    @property
    def band_gap(self):
        return self.flags["band_gap"]

    @property
    def no_transition(self):
        return self.flags["no_transition"]

    def vote(self):
        """(valid, found, code) of flaquad_vote over a full window."""
        if len(self.history) < self.ctrl.vote_depth:
            return False, False, 0
        winner = None
        for symbol in self.history:
            if self.history.count(symbol) >= self.ctrl.vote_majority:
                winner = symbol
        if winner is None:
            return False, False, 0
        return True, winner[0], winner[1]

    def clock(self, bits, hi, lo, early, late, harm):
        """One clk8 edge. BITS are the detector's 64 outputs, q0 first, as they stand at the edge."""
        if self.sync < self.ctrl.sync_stages:
            self.sync += 1
            return
        i = self.inputs
        c = self.ctrl
        faster = i["hi"] or (i["harm"] and self.harm_last)
        slower = i["lo"] and not i["harm"]
        in_window = not (i["hi"] or i["lo"] or i["early"] or i["late"] or i["harm"])
        want_step = not self.blank and (faster or slower)
        want_up = not faster
        at_rail = self.band == 7 if want_up else self.band == 0
        second_reversal = self.stepped and want_up != self.step_up and self.reversed
        repick = self.repick_armed and self.band != self.pick
        forced = self.forced_band is not None
        preset_done = self.preset_age >= c.preset_cycles - 1
        sample = td_sample(*encode(clean_bits(i["bits"]), c.first_index))
        valid, found, code = self.vote()
        table_band = band_pick(code, c.thresholds)
        push = self.state == "measure" and i["fresh"]
        clear = self.state != "measure"

        # work out the next state as flaquad_seq's always_comb does
        state, band, wait, good, bad = self.state, self.band, self.wait, self.good, self.bad
        harm_last, stepped, step_up, reversed_ = self.harm_last, self.stepped, self.step_up, self.reversed
        pick, repick_armed = self.pick, self.repick_armed
        events = set()
        if self.state == "off":
            band, state = 0, "bias"
        elif self.state == "bias":
            wait += 1
            if self.wait == c.bias_cycles - 1:
                state = "measure"
        elif self.state == "measure":
            if valid and not found:
                events.add("no_transition")
            if valid and (found or forced):
                band = self.forced_band if forced else table_band
                if self.start_band is not None and not forced:
                    band, self.start_band = self.start_band, None
                pick, state = table_band, "band"
        elif self.state == "band":
            stepped, reversed_, repick_armed = False, False, True
            if preset_done:
                state = "acquire"
        elif self.state == "acquire":
            if not self.blank:
                harm_last = i["harm"]
                if i["harm"] and self.harm_last:
                    events.add("harm")
                if want_step and forced:
                    good = 0
                    repick_armed = False
                elif want_step:
                    good = 0
                    repick_armed = False
                    if repick:
                        band, stepped, reversed_, state = self.pick, False, False, "step"
                    elif at_rail:
                        events.add("rail")
                        state = "stop"
                    elif second_reversal:
                        events.add("band_gap")
                        state = "stop"
                    else:
                        band = self.band + 1 if want_up else self.band - 1
                        reversed_ = self.reversed or (self.stepped and want_up != self.step_up)
                        stepped, step_up, state = True, want_up, "step"
                elif in_window:
                    good += 1
                    if self.good == c.lock_samples - 1:
                        state = "track"
                else:
                    good = 0
        elif self.state == "step":
            if preset_done:
                state = "acquire"
        elif self.state == "track":
            if in_window:
                bad = 0
            else:
                bad += 1
                if self.bad == c.loss_samples - 1:
                    events.add("lost")
                    state = "measure"
        if state != self.state:
            wait, good, bad, harm_last = 0, 0, 0, False

        # update the registers
        if clear:
            self.history = []
        elif push:
            self.history = (self.history + [sample])[-c.vote_depth:]
        if not self.preset or not self.bias_en:
            self.preset_age = 0
        elif not preset_done:
            self.preset_age += 1
        for name in events:
            self.flags[name] = True
        self.inputs = dict(bits=list(bits), fresh=self.td_en, hi=hi, lo=lo, early=early, late=late, harm=harm)
        self.blank = state == "acquire" and self.state != "acquire"
        self.state, self.band, self.wait, self.good, self.bad = state, band, wait, good, bad
        self.harm_last, self.stepped, self.step_up, self.reversed = harm_last, stepped, step_up, reversed_
        self.pick, self.repick_armed = pick, repick_armed
        self.run = state in ("acquire", "track", "stop")
        self.preset = not self.run
        self.td_en = state == "measure"
        self.bias_en = state != "off"
        self.lock = state == "track"


def td_sample(found, count):
    """A vote symbol: a sample without a transition votes for one shared none symbol."""
    return (bool(found), int(count) if found else 0)


# ---- the loop, one event at a time

@dataclass
class Pfd:
    """Tri-state pfd: the first edge sets up or dn, the other input's edge resets both and ends
    the pulse; a second edge on the same input is lost."""
    state: str = "idle"
    since_s: float = 0.0

    def ref_edge(self, t):
        if self.state == "dn":
            self.state = "idle"
            return self.since_s - t
        if self.state == "idle":
            self.state, self.since_s = "up", t
        return None

    def fb_edge(self, t):
        if self.state == "up":
            self.state = "idle"
            return t - self.since_s
        if self.state == "idle":
            self.state, self.since_s = "dn", t
        return None


@dataclass
class Edge:
    progress: float = 0.0
    passed: dict = field(default_factory=dict)
    admitted: bool = False


class Loop:
    """Line, pfd, pump and filter, with the controller mirror or a fixed band.

    vctrl is constant between pump pulses, except while preset pulls it toward vpre; each pulse's
    whole charge lands when the pfd resets, at the later of its two edges.

    lockdet's period check counts the reference rising edges after the first edge admitted by a
    start until that edge leaves tap 8. More than one sets harm_since, which holds until run_line
    falls."""

    # taps whose passages are kept, as shares of the line
    MARKS = {3: 3 / 8, 5: 5 / 8, 8: 1.0}

    def __init__(self, delay_of, charge_of_error, capacitance_of, period_s, v_start, duty=0.5,
                 band=0, v_preset=None, preset_tau_s=None, vdd=None, period_check=True):
        self.delay_of = delay_of
        self.period_check = period_check
        self.charge_of_error = charge_of_error
        self.capacitance_of = capacitance_of
        self.period = period_s
        self.duty = duty
        self.v = v_start
        self.band = band
        self.v_preset = v_preset
        self.preset_tau = preset_tau_s
        self.vdd = vdd
        self.t = 0.0
        self.edges = []
        self.pfd = Pfd()
        self.pfd_enabled = False
        self.run_line = False
        self.preset = False
        self.fb_times = []
        self.tap_history = {tap: [] for tap in self.MARKS}
        self.stretch = None
        self.admit_next = True
        self.edges_counted = None
        self.harm_since = None
        self.cached = None

    def delay(self):
        if self.stretch is not None:
            d = float(self.delay_of(self.v, self.band)) * self.stretch(self.t)
        elif self.cached is not None and self.cached[:2] == (self.v, self.band):
            return self.cached[2]
        else:
            d = float(self.delay_of(self.v, self.band))
            self.cached = (self.v, self.band, d)
        if not math.isfinite(d) or d <= 0:
            raise PhaseError(f"line delay {d} s at vctrl {self.v} V, band {self.band}")
        return d

    def pump(self, error_s):
        charge = float(self.charge_of_error(error_s, self.v))
        c = float(self.capacitance_of(self.v))
        if not math.isfinite(charge) or not math.isfinite(c) or c <= 0:
            raise PhaseError(f"pump charge {charge} C or node capacitance {c} F is not usable")
        self.v += charge / c
        if self.vdd is not None:
            self.v = min(max(self.v, 0.0), self.vdd)

    def _move(self, dt, d):
        """Move every edge on by DT at delay D; returns the exits, earliest first."""
        exits = []
        for edge in self.edges:
            before = edge.progress
            edge.progress += dt / d
            for tap, share in self.MARKS.items():
                if before < share <= edge.progress + 1e-12 and tap not in edge.passed:
                    when = self.t + (share - before) * d
                    edge.passed[tap] = when
                    self.tap_history[tap].append(when)
        while self.edges and self.edges[0].progress >= 1.0 - 1e-12:
            edge = self.edges.pop(0)
            exits.append(edge.passed[8])
            if edge.admitted and self.edges_counted is not None:
                if self.edges_counted > 1:
                    self.harm_since = edge.passed[8]
                self.edges_counted = None
        return exits

    def advance(self, t_target):
        """Run the line to T_TARGET, handing each tap 8 edge to the pfd as it comes."""
        while self.t < t_target:
            stop = t_target
            if self.preset and self.preset_tau:
                stop = min(stop, self.t + self.period / 8)
            exits = []
            if self.edges:
                d = self.delay()
                first_exit = self.t + (1.0 - self.edges[0].progress) * d
                stop = min(stop, max(first_exit, self.t))
                exits = self._move(stop - self.t, d)
            if self.preset and self.preset_tau:
                self.v = self.v_preset + (self.v - self.v_preset) * math.exp(-(stop - self.t) / self.preset_tau)
            self.t = stop
            for when in exits:
                self.fb_times.append(when)
                if self.pfd_enabled:
                    error = self.pfd.fb_edge(when)
                    if error is not None:
                        self.pump(error)

    def ref_rise(self, t):
        """A rising reference edge: the pfd sees it while enabled, the line takes it while
        run_line is high, and en_pfd follows run_line just after it."""
        self.advance(t)
        if self.pfd_enabled:
            error = self.pfd.ref_edge(t)
            if error is not None:
                self.pump(error)
        if self.edges_counted is not None:
            self.edges_counted += 1
        if not self.run_line:
            self.admit_next, self.edges_counted, self.harm_since = True, None, None
        elif self.admit_next:
            self.edges.append(Edge(admitted=True))
            self.admit_next, self.edges_counted = False, 0
        else:
            self.edges.append(Edge())
        if self.pfd_enabled != self.run_line:
            self.pfd_enabled = self.run_line
            self.pfd = Pfd()

    def tap_high(self, tap, t):
        """Tap level at T, taking each rising passage as the start of a pulse of the reference's
        high time."""
        history = self.tap_history[tap]
        k = bisect.bisect_right(history, t)
        return k > 0 and t - history[k - 1] < self.duty * self.period

    def harm(self, t):
        """lockdet's harm at a reference rising edge T: tap 3 high and tap 5 low, or the period
        check set before T."""
        period_check = self.period_check and self.harm_since is not None and self.harm_since < t
        return period_check or (self.tap_high(3, t) and not self.tap_high(5, t))


def lock_cycle(errors, window=LOCK_WINDOW_S):
    """First cycle from which |error| stays within WINDOW to the end; None if never or empty."""
    if len(errors) == 0:
        return None
    return measure.lock_cycle(errors, window)


# ---- phase step at a fixed band

def static_error(charge_of_error, period_s):
    """Phase error at which the pump's net charge per cycle is zero (s), by bisection."""
    low, high = -period_s / 2, period_s / 2
    q_low, q_high = charge_of_error(low), charge_of_error(high)
    if not (math.isfinite(q_low) and math.isfinite(q_high)) or q_low * q_high > 0:
        raise PhaseError("the pump charge does not change sign within half a period of zero error")
    for _ in range(80):
        middle = (low + high) / 2
        q = charge_of_error(middle)
        if (q < 0) == (q_low < 0):
            low, q_low = middle, q
        else:
            high = middle
    return (low + high) / 2


def loop_gain(delay_of_v, charge_of_error, c_f, v, error_s, span_s=5e-12):
    """Share of a phase error that one cycle removes: k = -(dD/dv) (dQ/de) / C at the lock point."""
    dv = 1e-3
    slope_d = (delay_of_v(v + dv) - delay_of_v(v - dv)) / (2 * dv)
    slope_q = (charge_of_error(error_s + span_s) - charge_of_error(error_s - span_s)) / (2 * span_s)
    return -slope_d * slope_q / c_f


def phase_step(delay_of_v, charge_of_error, c_f, period_s, v_start, step_s, cycles, start_error_s=None):
    """Tap 8 minus reference (s) at reference cycles 0 to CYCLES-1, for a loop held in lock at
    vctrl = V_START whose reference moves later by STEP_S at cycle 0.

    In lock the error sits where the pump's net charge is zero, so the line's delay curve is moved
    by the small gap between delay_of_v(v_start) and that lock point; a larger gap is an error.
    With START_ERROR_S the loop starts four cycles before the step at the vctrl that gives that
    error instead, as a measured loop may not have settled yet."""
    if not callable(delay_of_v) or not callable(charge_of_error):
        raise PhaseError("delay_of_v and charge_of_error must be functions")
    c_f = _finite("c_f", c_f, positive=True)
    period_s = _finite("period_s", period_s, positive=True)
    v_start = _finite("v_start", v_start)
    step_s = _finite("step_s", step_s)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise PhaseError(f"cycles must be a whole number of one or more, not {cycles!r}")
    if abs(step_s) >= period_s / 2:
        raise PhaseError("a step of half a period or more has no defined edge pairing")

    e_lock = static_error(charge_of_error, period_s)
    d_start = _finite("delay_of_v(v_start)", delay_of_v(v_start), positive=True)
    gap = d_start - (period_s + e_lock)
    if abs(gap) > 0.1 * period_s:
        raise PhaseError(f"tap 8 sits {gap * 1e12:.0f} ps from its lock point at v_start: the loop is not in lock")
    k = loop_gain(delay_of_v, charge_of_error, c_f, v_start, e_lock)
    if not math.isfinite(k) or k <= 0:
        raise PhaseError(f"loop gain {k:.3g} at v_start: a late tap 8 does not speed the line up")

    # settle a few cycles before the step, from lock or from the given error
    lead = 4
    v_first = v_start
    if start_error_s is not None:
        span = 1e-3
        slope = (delay_of_v(v_start + span) - delay_of_v(v_start - span)) / (2 * span)
        v_first = v_start + (_finite("start_error_s", start_error_s) - e_lock) / slope
    loop = Loop(lambda v, band: delay_of_v(v) - gap, lambda e, v: charge_of_error(e), lambda v: c_f,
                period_s, v_first)
    loop.run_line = True
    refs = []
    for n in range(-lead, cycles + 1):
        t = (n + lead) * period_s + (step_s if n >= 0 else 0.0)
        loop.ref_rise(t)
        refs.append(t)
    loop.advance(refs[-1] + period_s)
    errors = measure.pair_edges(refs, loop.fb_times, period_s)[lead:lead + cycles]
    if np.any(np.isnan(errors)):
        raise PhaseError("tap 8 lost the reference during the step")
    return errors


# ---- discrete-time bandwidth

def bandwidth_hz(k, period_s):
    """-3 dB frequency of the first-order loop e[n+1] = (1 - k) e[n], whose closed-loop response
    is H(z) = k / (z - (1 - k)); |H| = 1/sqrt(2) where
    cos(theta) = (1 + (1 - k)^2 - 2 k^2) / (2 (1 - k))."""
    if not 0 < k < 2:
        raise PhaseError(f"loop gain {k:.3g} per cycle is outside the stable range 0 to 2")
    if k == 1:
        return 0.5 / period_s
    cos_theta = (1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))
    if not -1 <= cos_theta <= 1:
        return 0.5 / period_s
    return math.acos(cos_theta) / (2 * math.pi * period_s)


# ---- start-up from enable through the sequence

@dataclass
class LockRun:
    errors: np.ndarray
    lock_cycle: int
    final_delay_s: float
    final_band: int
    final_v: float
    states: list
    harmonic: bool
    flags: dict


def lock_from_enable(line_delay, charge_of_error, capacitance_of, detector, ctrl, period_s, v_preset,
                     window, preset_tau_s, vdd, cycles, forced_band=None, duty=0.5, period_of=None,
                     supply_of=None, supply_gain=0.0, start_band=None, v_start=None, period_check=True):
    """Run the loop from enable for CYCLES reference cycles. Reference edge 0 rises a quarter
    period after enable; clk8 rises just after falling edges 3, 11, 19 and so on, where run_line
    has already taken the value run had before that clk8 edge.

    start_band and forced_band go to the Sequencer. v_start puts vctrl there on the clk8 edge on
    which run first rises, in place of whatever the preset left.

    period_of(n) gives the period that starts at edge n (default PERIOD_S). supply_of(t) gives a
    supply offset (V), which stretches the line's delay by supply_gain (share per volt) and moves
    the rail thresholds, which the ladder takes from the supply."""
    period_of = period_of or (lambda n: period_s)
    loop = Loop(line_delay, charge_of_error, capacitance_of, period_of(0), v_preset, duty=duty,
                v_preset=v_preset, preset_tau_s=preset_tau_s, vdd=vdd, period_check=period_check)
    if supply_of is not None:
        loop.stretch = lambda t: 1.0 + supply_gain * supply_of(t)
    seq = Sequencer(ctrl, forced_band=forced_band, start_band=start_band)
    loop.band = seq.band
    loop.preset = seq.preset
    hi = lo = False
    refs, states = [], []
    run_held = False
    t_rise = 0.25 * period_of(0)
    for n in range(cycles):
        period = period_of(n)
        loop.period = period
        loop.ref_rise(t_rise)
        refs.append(t_rise)

        # sample lockdet on this edge
        early = loop.tap_high(8, t_rise - LOCKDET_WINDOW_S)
        t_fall = t_rise + duty * period
        loop.advance(t_fall)
        late = not loop.tap_high(8, t_rise + LOCKDET_WINDOW_S)
        harm = loop.harm(t_rise)

        # let start take run on the falling edge
        loop.run_line = run_held
        fall_index = n + 1
        if fall_index >= CLK8_FIRST_FALL and (fall_index - CLK8_FIRST_FALL) % CLK8_RATIO == CLK8_RATIO // 2:
            scale = 1.0 + (supply_of(t_fall) / vdd if supply_of is not None else 0.0)
            hi, lo = loop.v > window[1] * scale, loop.v < window[0] * scale
        if fall_index >= CLK8_FIRST_FALL and (fall_index - CLK8_FIRST_FALL) % CLK8_RATIO == 0:
            bits = detector.bits(period, duty) if seq.td_en else [0] * TAPS
            seq.clock(bits, hi, lo, early, late, harm)
            if v_start is not None and seq.run and not run_held:
                loop.v, v_start = v_start, None
            run_held = seq.run
            loop.band = seq.band
            loop.preset = seq.preset
            states.append((n, seq.state, seq.band))
        t_rise += period
    loop.advance(t_rise + period_of(cycles))

    last_period = period_of(cycles - 1)
    errors = measure.pair_edges(refs, loop.fb_times, min(period_of(0), last_period))
    locked = lock_cycle(errors)
    d_final = float(line_delay(loop.v, loop.band))
    return LockRun(errors=errors, lock_cycle=locked, final_delay_s=d_final, final_band=loop.band,
                   final_v=loop.v, states=states, harmonic=settled_off_period(errors, d_final, last_period),
                   flags=dict(seq.flags, lock=seq.lock))


def settled_off_period(errors, delay_s, period_s, cycles=SETTLED_CYCLES):
    """A harmonic lock, lock flag or not: tap 8 sits on a reference edge for the last CYCLES
    cycles while the line holds a delay that is not the nearest whole period to T."""
    tail = np.asarray(errors, dtype=float)[-cycles:]
    if tail.size < cycles:
        raise PhaseError(f"{tail.size} cycles are too few to judge a harmonic lock")
    settled = bool(np.all(np.abs(np.nan_to_num(tail, nan=np.inf)) <= LOCK_WINDOW_S))
    return settled and abs(delay_s - period_s) > period_s / 2
