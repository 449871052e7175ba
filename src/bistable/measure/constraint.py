"""Setup and hold searches under the pass-fail and pushout criteria."""

import math
from dataclasses import dataclass

from scipy.optimize import toms748

from bistable.measure.layout import capture_stimulus, load_wait, ready_error

# resolutions and windows, ns
PASS_FAIL_RESOLUTION = 0.00025
PUSHOUT_RESOLUTION = 0.0001
START_WIDTH = 0.02
MINIMUM_SETTLE = 0.6
RELAXED_SETTLE = 2.5
SEARCH_FLOOR = 2.0

# runs for each criterion of one entry
RUN_LIMIT = 30

# settle window in relaxed clock-to-Q, and the capture band in VDD, which is also
# how far Q may swing from its old value under the glitch rule
SETTLE_FACTOR = 3.0
CAPTURE_TOLERANCE = 0.1


class BracketError(RuntimeError):
    """The search found no offset pair with one end passing and the other failing."""


class SearchLimitError(RuntimeError):
    """The search used up its run count before reaching its resolution."""


class PrimingError(RuntimeError):
    """Q did not hold the primed value before the measured edges."""


def settle_window(relaxed_clock_to_q):
    """Time the run goes on after both ramps, from the relaxed clock-to-Q, in ns."""
    if not 0 < relaxed_clock_to_q < math.inf:
        raise ValueError(f"the relaxed clock-to-Q must be positive and finite, not {relaxed_clock_to_q!r}")
    return max(MINIMUM_SETTLE, SETTLE_FACTOR * relaxed_clock_to_q)


def bracket_start(guess, relaxed_offset):
    """Centre of the first two runs: the guess (0 without one), at least START_WIDTH below the relaxed offset."""
    guess = 0.0 if guess is None else guess
    if not math.isfinite(guess) or not math.isfinite(relaxed_offset):
        raise ValueError(f"a bracket needs a finite guess and relaxed offset, not {guess!r} and {relaxed_offset!r}")
    return min(guess, relaxed_offset - START_WIDTH)


@dataclass
class Outcome:
    offset: float
    captured: bool
    clock_to_q: float | None


class ConstraintSearch:
    """Searches one table entry, sharing every run between both criteria."""

    def __init__(self, bench, capture, header, degrade_pct, run_limit=RUN_LIMIT):
        self.bench = bench
        self.capture = capture
        self.header = header
        self.degrade = degrade_pct / 100.0
        self.run_limit = run_limit
        self.outcomes = {}
        self.runs = 0
        self.relaxed = None
        self.settle = RELAXED_SETTLE + load_wait(capture)

    # one run
    def evaluate(self, offset):
        offset = round(offset, 7)
        if offset in self.outcomes:
            return self.outcomes[offset]
        if self.runs >= self.run_limit:
            raise SearchLimitError(
                f"{self.describe()}: {self.run_limit} runs used without reaching the resolution")
        self.runs += 1
        stimulus = capture_stimulus(self.capture, offset, self.header, self.settle)
        result = self.bench.run(stimulus)
        vdd = self.capture.vdd
        problem = ready_error(result, self.capture.ready_levels(), self.capture.primed, vdd)
        if problem:
            raise PrimingError(f"{self.describe()}: {problem}, at offset {offset} ns")
        if self.capture.keeps_q:
            # glitch rule: Q must stay near its old value from the ready time to the end
            captured = result["q_excursion"] is not None and result["q_excursion"] <= CAPTURE_TOLERANCE * vdd
            delay = None
        else:
            captured = abs(result["q_final"] - self.capture.expected) <= CAPTURE_TOLERANCE * vdd
            delay = result["clock_to_q"] if captured else None
            if captured and delay is None:
                captured = False
        outcome = Outcome(offset, captured, delay)
        self.outcomes[offset] = outcome
        return outcome

    def describe(self):
        capture = self.capture
        side = "".join(f" {pin}={level}" for pin, level in capture.side)
        side += f" IQ={capture.stored}" if capture.stored is not None else ""
        return (f"{capture.pin}{side} {capture.check} {capture.data_edge} data, clock slew {capture.clock_slew} ns, "
                f"data slew {capture.data_slew} ns, {capture.vdd} V")

    # relaxed reference
    def measure_relaxed(self):
        """The run with the ramps 1 ns apart, which must pass. A capture with a Q edge sets the settle
        window from its clock-to-Q; one that keeps Q has none and keeps the relaxed window."""
        offset = self.capture.relaxed_offset(self.header)
        outcome = self.evaluate(offset)
        if not outcome.captured:
            failure = "loses the stored Q" if self.capture.keeps_q else "fails to capture"
            raise BracketError(f"{self.describe()}: the relaxed run at {offset:.4f} ns {failure}")
        self.relaxed = outcome
        if not self.capture.keeps_q:
            self.settle = settle_window(outcome.clock_to_q)
        return outcome

    @property
    def limit(self):
        return (1.0 + self.degrade) * self.relaxed.clock_to_q

    def passes_pushout(self, outcome):
        return outcome.captured and outcome.clock_to_q <= self.limit

    # brackets
    def _narrow(self, passes, low, high):
        """Tighten a (failing, passing) pair with every run made so far."""
        for outcome in sorted(self.outcomes.values(), key=lambda item: item.offset):
            if (low is None or outcome.offset > low) and outcome.offset < high:
                if passes(outcome):
                    high = outcome.offset
                else:
                    low = outcome.offset
        return low, high

    def _bracket(self, passes, guess):
        """Return a (failing, passing) offset pair around the guess, widening by doubling."""
        relaxed = self.relaxed.offset
        start = bracket_start(guess, relaxed)
        low, high = self._narrow(passes, None, relaxed)

        # two runs around the guess
        step = START_WIDTH / 2
        for candidate in (start + step, start - step):
            if (low is None or candidate > low) and candidate < high:
                if passes(self.evaluate(candidate)):
                    high = candidate
                else:
                    low = candidate

        # widen downwards until a run fails
        width = START_WIDTH
        while low is None:
            candidate = high - width
            if candidate < -relaxed - SEARCH_FLOOR:
                raise BracketError(f"{self.describe()}: no failing offset down to {candidate:.3f} ns")
            if passes(self.evaluate(candidate)):
                high = candidate
            else:
                low = candidate
            width *= 2

        # widen upwards from the failing end while the bracket is wide
        width = START_WIDTH
        while high - low > 2 * width:
            candidate = low + width
            if passes(self.evaluate(candidate)):
                high = candidate
                break
            low = candidate
            width *= 2
        return self._narrow(passes, low, high)

    # pass-fail
    def pass_fail(self, guess=None):
        failing, passing = self._bracket(lambda outcome: outcome.captured, guess)
        while passing - failing > PASS_FAIL_RESOLUTION:
            middle = (failing + passing) / 2
            if self.evaluate(middle).captured:
                passing = middle
            else:
                failing = middle
        return passing

    # pushout
    def pushout(self, guess=None):
        if self.capture.keeps_q:
            raise ValueError(f"{self.describe()}: the capture keeps Q, so there is no clock-to-Q to push out")
        failing, passing = self._bracket(self.passes_pushout, guess)

        # the low end must be a capture over the limit, so the root finder sees a smooth function
        while not self.evaluate(failing).captured:
            middle = (failing + passing) / 2
            outcome = self.evaluate(middle)
            if self.passes_pushout(outcome):
                passing = middle
            else:
                failing = middle
            if passing - failing <= PUSHOUT_RESOLUTION:
                return passing

        def excess(offset):
            outcome = self.evaluate(offset)
            if not outcome.captured:
                raise BracketError(f"{self.describe()}: clock-to-Q is not monotonic in the bracket")
            return outcome.clock_to_q - self.limit

        low_value, high_value = excess(failing), excess(passing)
        if low_value == 0:
            return failing
        if high_value == 0:
            return passing
        if math.copysign(1, low_value) == math.copysign(1, high_value):
            raise BracketError(f"{self.describe()}: pushout bracket ends on one side of the limit")
        root = toms748(excess, failing, passing, xtol=PUSHOUT_RESOLUTION, rtol=4 * 2.2e-16, k=2)
        return float(root)
