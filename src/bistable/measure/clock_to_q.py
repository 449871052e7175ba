"""Clock-to-Q delay and output transition over clock slew and load, and input capacitance."""

from dataclasses import replace

from bistable.measure.layout import (NOMINAL_VDD, PRIME_WAIT_PER_PF, Capture, capacitance_stimulus, capture_stimulus,
                                     clear_stimulus, ready_error)

DATA_SLEW = 0.01
SETTLE = 0.5
SETTLE_TRIES = 4

# Q edges at the smallest loads take about 15 ps, which the 10 ps step of the
# constraint runs would cross in two samples. These runs keep that step and add
# breakpoints over the related edge and the Q edge. ngspice restarts at a tenth of
# its last step after each breakpoint and doubles from there, so it takes about four
# steps between two, the longest about 0.53 of the gap: 2.1 ps below 10 fF and 4 ps above.
LIGHT_LOAD = 0.01
LIGHT_SPACING = 0.004
HEAVY_SPACING = 0.0075

# fine window, ns: from a fifth of the related ramp until Q has finished its edge,
# which comes later on a slow ramp, a heavy load and a low supply
WINDOW_LEAD = 0.02
WINDOW_START_SHARE = 0.2
WINDOW_TAIL = 0.32
WINDOW_TAIL_SHARE = 0.2
WINDOW_PER_PF = 10.0


class DelayError(RuntimeError):
    pass


class CapacitanceError(RuntimeError):
    pass


def clock_to_q(bench, header, clock_slew, load, vdd, output_edge, side=(), pin="D", prime=None):
    """Delay and transition of Q for data settled well before the clock, `pin` selected with `side`."""
    capture = Capture("setup", output_edge, clock_slew, DATA_SLEW, load, vdd, side, pin, "positive", prime)
    offset = capture.relaxed_offset(header)
    return settled_delay(bench, lambda settle: paced(capture_stimulus(capture, offset, header, settle), "CLK"),
                         capture.primed, capture.expected, f"{output_edge} delay at {clock_slew} ns, {load} pF",
                         load, vdd, capture.ready_levels())


def clear_to_q(bench, header, reset, slew, load, vdd):
    """Delay and fall transition of Q from a falling reset pin, CLK held low and Q primed to 1."""
    return settled_delay(bench, lambda settle: paced(clear_stimulus(reset, slew, load, vdd, header, settle), reset),
                         vdd, 0.0, f"clear delay at {slew} ns, {load} pF", load, vdd,
                         {"CLK": 0.0, "D": vdd, reset: vdd})


def settled_delay(bench, stimulus_for, primed, expected, what, load, vdd, levels):
    # Q must end within 1% of its rail inside the run. The 1% tail of a heavy load lasts
    # as long as the priming wait, which grows with the load and with (1.8 / VDD) squared.
    settle = SETTLE + PRIME_WAIT_PER_PF * load * (NOMINAL_VDD / vdd) ** 2
    for _ in range(SETTLE_TRIES):
        result = bench.run(stimulus_for(settle))
        problem = ready_error(result, levels, primed, vdd)
        if problem:
            raise DelayError(f"the run of the {what} was not primed: {problem}")
        if result["transition"] is not None and abs(result["q_final"] - expected) <= 0.01 * vdd:
            return result["clock_to_q"], result["transition"]
        settle *= 2
    raise DelayError(f"Q did not complete its edge for the {what}, {vdd} V")


def fine_window(start, ramp, load, vdd):
    """Start, stop and breakpoint spacing, in ns, that pace a related edge from `start` and the Q edge after it."""
    scale = NOMINAL_VDD / vdd
    middle = start + ramp / 2
    stop = middle + WINDOW_TAIL * scale + WINDOW_TAIL_SHARE * ramp + WINDOW_PER_PF * load * scale ** 2
    spacing = LIGHT_SPACING if load < LIGHT_LOAD else HEAVY_SPACING
    return max(0.0, start + WINDOW_START_SHARE * ramp - WINDOW_LEAD), stop, spacing


def paced(stimulus, related):
    """The stimulus with a fine window over the last ramp of `related` and the Q edge that follows it."""
    (start, _), (end, _) = dict(stimulus.waves)[related][-2:]
    return replace(stimulus, fine=fine_window(start, end - start, stimulus.load, stimulus.vdd))


def pin_capacitance(bench, header, pin, direction, stored, prime, rest, vdd, slew):
    """Charge drawn from the pin's source over one edge with Q stored at `stored`, divided by the swing, in pF."""
    stimulus = capacitance_stimulus(pin, direction, stored, prime, rest, slew, vdd, header, bench.spec.clock)
    result = bench.run(stimulus)
    settings = dict(stimulus.measure)
    problem = ready_error(result, dict(settings["levels"]), settings["primed"], vdd)
    if problem:
        raise CapacitanceError(f"the {direction} capacitance run of {pin} with a stored {stored} was not primed: "
                               f"{problem}")
    return abs(result["charge"]) / vdd * 1e12
