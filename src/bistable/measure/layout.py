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

# Relaxed runs keep the two ramps 1 ns apart, so they never overlap.
RELAXED_GAP = 1.0


@dataclass(frozen=True)
class Capture:
    """One capture: the constrained pin's edge `offset` ns from the clock edge.

    Setup offsets are positive when data comes first, hold offsets when data
    comes after the clock, both between 50% crossings.
    """

    check: str
    data_edge: str
    clock_slew: float
    data_slew: float
    load: float
    vdd: float
    side: tuple = ()

    def __post_init__(self):
        if self.check not in ("setup", "hold"):
            raise ValueError(f"unknown check {self.check}")
        if self.data_edge not in ("rise", "fall"):
            raise ValueError(f"unknown data edge {self.data_edge}")

    @property
    def final_level(self):
        return self.vdd if self.data_edge == "rise" else 0.0

    @property
    def earlier_level(self):
        return self.vdd - self.final_level

    @property
    def expected(self):
        """Q after the edge: the new data for setup, the old data for hold."""
        return self.final_level if self.check == "setup" else self.earlier_level

    @property
    def primed(self):
        return self.earlier_level if self.check == "setup" else self.final_level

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


def side_waves(side, vdd):
    """Steady levels of the pins that are neither clock nor constrained data."""
    return tuple((pin, ((0.0, level * vdd), (1.0, level * vdd))) for pin, level in side)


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

    # priming edge stores the opposite of the expected value
    prime_level = capture.primed
    clock = ((0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + fast, vdd), (PRIME_FALL, vdd),
             (PRIME_FALL + fast, 0.0), (clock_start, 0.0), (clock_start + clock_ramp, vdd))
    data = ((0.0, prime_level), (DATA_PRIME, prime_level), (DATA_PRIME + fast, capture.earlier_level),
            (data_start, capture.earlier_level), (data_start + data_ramp, capture.final_level))
    waves = (("CLK", clock), ("D", data)) + side_waves(capture.side, vdd)
    measure = (("kind", "capture"), ("clock_edge", "rise"), ("expected", capture.expected),
               ("primed", prime_level), ("ready", ready))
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
               ("primed", vdd), ("ready", ready))
    return Stimulus(vdd=vdd, load=load, waves=(("CLK", clock), ("D", data), (reset, falling)),
                    stop=ready + ramp + settle, measure=measure, step=step)
