"""Stimulus timing of a capture run: a priming edge, then the measured edges."""

import math
from dataclasses import dataclass

from bistable.measure.bench import MAX_STEP_NS, Stimulus, full_ramp

# priming, in ns
PRIME_RISE = 0.05
PRIME_FALL = 0.65
DATA_PRIME = 0.35
READY = 1.1
FAST_SLEW = 0.01

# A heavy load slows the primed Q edge, so the measured edges wait until Q is
# within 1% of its rail. The wait grows with the load and falls with the square of VDD.
PRIME_WAIT_PER_PF = 30.0
NOMINAL_VDD = 1.8
PRIMED_TOLERANCE = 0.01

# Q of a capacitance run carries a small load, since only the input's charge is read
CAPACITANCE_LOAD = 0.0005

# Relaxed runs keep the two ramps 1 ns apart, so they never overlap.
RELAXED_GAP = 1.0

# capacitance runs, in ns after the ready time
CAPACITANCE_LEAD = 0.05
CAPACITANCE_TAIL = 0.5


@dataclass(frozen=True)
class Capture:
    """One capture: the constrained pin's edge `offset` ns from the clock edge.

    Setup offsets are positive when data comes first, hold offsets when data
    comes after the clock, both between 50% crossings. `side` holds the other
    inputs' logic levels before the capture, `sense` whether Q follows the pin or
    its inverse there, and `prime` every input's level at the priming edge. Without
    `prime` the pin itself carries the primed value, as in a D flip-flop. `stored`
    is the Q a hold mux keeps, which the priming writes; without it Q is primed to
    the opposite of what the capture stores.
    """

    check: str
    data_edge: str
    clock_slew: float
    data_slew: float
    load: float
    vdd: float
    side: tuple = ()
    pin: str = "D"
    sense: str = "positive"
    prime: tuple | None = None
    stored: int | None = None

    def __post_init__(self):
        if self.check not in ("setup", "hold"):
            raise ValueError(f"unknown check {self.check}")
        if self.data_edge not in ("rise", "fall"):
            raise ValueError(f"unknown data edge {self.data_edge}")
        if self.sense not in ("positive", "negative"):
            raise ValueError(f"unknown sense {self.sense}")
        if self.prime is None and self.sense != "positive":
            raise ValueError(f"{self.pin} of negative sense cannot carry the primed value itself")
        if self.stored not in (None, 0, 1) or isinstance(self.stored, bool):
            raise ValueError(f"stored Q {self.stored!r} is not a logic level")
        if self.stored is not None and self.prime is None:
            raise ValueError("a capture that keeps a stored Q needs priming levels that write it")
        if self.prime is not None and set(dict(self.prime)) != {self.pin, *dict(self.side)}:
            raise ValueError(f"priming levels {dict(self.prime)} do not set exactly {self.pin} and the side pins")

    @property
    def final_level(self):
        return self.vdd if self.data_edge == "rise" else 0.0

    @property
    def earlier_level(self):
        return self.vdd - self.final_level

    @property
    def expected(self):
        """Q after the edge: what the new level selects for setup, the old one for hold."""
        level = self.final_level if self.check == "setup" else self.earlier_level
        return level if self.sense == "positive" else self.vdd - level

    @property
    def primed(self):
        return self.vdd - self.expected if self.stored is None else self.stored * self.vdd

    @property
    def keeps_q(self):
        """The capture passes by keeping the stored Q, so it has no Q edge."""
        return self.primed == self.expected

    def priming_levels(self):
        """Every input but the clock at the priming edge, in volts."""
        if self.prime is None:
            return {self.pin: self.primed, **{pin: level * self.vdd for pin, level in self.side}}
        return {pin: level * self.vdd for pin, level in self.prime}

    def ready_levels(self):
        """Every input at the ready time, in volts: the clock low, the pin at its earlier level, the side state."""
        return {"CLK": 0.0, self.pin: self.earlier_level, **{pin: level * self.vdd for pin, level in self.side}}

    def relaxed_offset(self, header):
        return full_ramp(self.data_slew, header) / 2 + RELAXED_GAP + full_ramp(self.clock_slew, header) / 2


def load_wait(capture):
    """Time a Q edge into the capture's load takes to settle, beyond an unloaded edge."""
    return PRIME_WAIT_PER_PF * capture.load * (NOMINAL_VDD / capture.vdd) ** 2


def ready_time(capture):
    return READY + load_wait(capture)


def _check_placement(times, ramps):
    if not all(math.isfinite(time) for time in times) or not all(0 < ramp < math.inf for ramp in ramps):
        raise ValueError(f"edge placement needs finite times and positive ramps, not {times} and {ramps}")


def clock_midpoint(ready, clock_ramp, data_ramp, lead):
    """Clock 50% point that starts whichever ramp comes first at `ready`.

    `lead` is how far the data 50% point comes before the clock's.
    """
    _check_placement((ready, lead), (clock_ramp, data_ramp))
    return max(ready + clock_ramp / 2, ready + data_ramp / 2 + lead)


def last_ramp_end(clock_start, clock_ramp, data_start, data_ramp):
    _check_placement((clock_start, data_start), (clock_ramp, data_ramp))
    return max(clock_start + clock_ramp, data_start + data_ramp)


def side_waves(side, priming, vdd, fast):
    """The pins that are neither clock nor constrained data: their priming level, then their side level."""
    waves = []
    for pin, level in side:
        start, steady = priming[pin], level * vdd
        if start == steady:
            waves.append((pin, ((0.0, steady), (1.0, steady))))
        else:
            waves.append((pin, ((0.0, start), (DATA_PRIME, start), (DATA_PRIME + fast, steady))))
    return tuple(waves)


def ready_error(result, levels, primed, vdd):
    """Why a run was not in its primed state at the ready time, or None: Q and every input are checked."""
    if abs(result["q_start"] - primed) > PRIMED_TOLERANCE * vdd:
        return f"Q was {result['q_start']:.3f} V at the ready time, not {primed:.3f} V"
    found = result.get("ready_levels")
    if found is None or set(found) != set(levels):
        return f"the run reports inputs {sorted(found or ())} at the ready time, not {sorted(levels)}"
    for pin, level in sorted(levels.items()):
        if abs(found[pin] - level) > PRIMED_TOLERANCE * vdd:
            return f"{pin} was {found[pin]:.3f} V at the ready time, not {level:.3f} V"
    return None


def capture_stimulus(capture, offset, header, settle, step=MAX_STEP_NS):
    clock_ramp = full_ramp(capture.clock_slew, header)
    data_ramp = full_ramp(capture.data_slew, header)
    fast = full_ramp(FAST_SLEW, header)
    vdd = capture.vdd

    # edge placement
    ready = ready_time(capture)
    lead = offset if capture.check == "setup" else -offset
    clock_middle = clock_midpoint(ready, clock_ramp, data_ramp, lead)
    data_middle = clock_middle - lead
    clock_start = clock_middle - clock_ramp / 2
    data_start = data_middle - data_ramp / 2
    stop = last_ramp_end(clock_start, clock_ramp, data_start, data_ramp) + settle

    # priming edge stores the opposite of the expected value, then every input moves to its level
    priming = capture.priming_levels()
    clock = ((0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + fast, vdd), (PRIME_FALL, vdd),
             (PRIME_FALL + fast, 0.0), (clock_start, 0.0), (clock_start + clock_ramp, vdd))
    data = ((0.0, priming[capture.pin]), (DATA_PRIME, priming[capture.pin]), (DATA_PRIME + fast, capture.earlier_level),
            (data_start, capture.earlier_level), (data_start + data_ramp, capture.final_level))
    waves = (("CLK", clock), (capture.pin, data)) + side_waves(capture.side, priming, vdd, fast)
    measure = (("kind", "capture"), ("clock_edge", "rise"), ("expected", capture.expected),
               ("primed", capture.primed), ("ready", ready), ("levels", tuple(sorted(capture.ready_levels().items()))))
    return Stimulus(vdd=vdd, load=capture.load, waves=waves, stop=stop, measure=measure, step=step)


def clear_stimulus(reset, slew, load, vdd, header, settle, step=MAX_STEP_NS):
    """Q primed to 1 by a clock edge, then `reset` falling with CLK held low."""
    ramp = full_ramp(slew, header)
    fast = full_ramp(FAST_SLEW, header)
    capture = Capture("setup", "rise", FAST_SLEW, FAST_SLEW, load, vdd)
    ready = ready_time(capture)
    clock = ((0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + fast, vdd), (PRIME_FALL, vdd), (PRIME_FALL + fast, 0.0))
    data = ((0.0, vdd), (1.0, vdd))
    falling = ((0.0, vdd), (ready, vdd), (ready + ramp, 0.0))
    measure = (("kind", "capture"), ("clock_edge", "fall"), ("related", reset), ("expected", 0.0),
               ("primed", vdd), ("ready", ready), ("levels", (("CLK", 0.0), ("D", vdd), (reset, vdd))))
    return Stimulus(vdd=vdd, load=load, waves=(("CLK", clock), ("D", data), (reset, falling)),
                    stop=ready + ramp + settle, measure=measure, step=step)


def capacitance_stimulus(pin, direction, stored, prime, rest, slew, vdd, header, clock="CLK"):
    """Q set to `stored` by a priming clock edge, the other inputs moved to `rest` while CLK is high, then one
    ramp on `pin`, whose charge is integrated from the ready time.

    `prime` and `rest` hold every input but the clock, as logic levels. A falling CLK is
    measured from the high phase of the priming edge, so that it captures nothing before.
    """
    ramp = full_ramp(slew, header)
    fast = full_ramp(FAST_SLEW, header)
    earlier = 0.0 if direction == "rise" else vdd
    start = READY + CAPACITANCE_LEAD
    stop = start + ramp + CAPACITANCE_TAIL
    measured = ((start, earlier), (start + ramp, vdd - earlier))

    # priming edge, then CLK low unless its own fall is measured
    clock_wave = ((0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + fast, vdd))
    if pin != clock or direction == "rise":
        clock_wave += ((PRIME_FALL, vdd), (PRIME_FALL + fast, 0.0))
    levels = {clock: earlier if pin == clock else 0.0}
    waves = [(clock, clock_wave + measured if pin == clock else clock_wave)]

    # every other input from its priming level to its rest level, the measured pin to its earlier level
    for name, level in sorted(prime.items()):
        settled = earlier if name == pin else rest[name] * vdd
        wave = ((0.0, level * vdd), (DATA_PRIME, level * vdd), (DATA_PRIME + fast, settled))
        waves.append((name, wave + measured if name == pin else wave))
        levels[name] = settled
    measure = (("kind", "charge"), ("current", pin), ("start", READY), ("stop", stop), ("ready", READY),
               ("primed", stored * vdd), ("levels", tuple(sorted(levels.items()))))
    return Stimulus(vdd=vdd, load=CAPACITANCE_LOAD, waves=tuple(waves), stop=stop, measure=measure)
