"""Clock-to-Q delay and output transition over clock slew and load, and input capacitance."""

from bistable.measure.bench import Stimulus, full_ramp
from bistable.measure.layout import Capture, capture_stimulus, clear_stimulus, ready_error

DATA_SLEW = 0.01
SETTLE_TRIES = 4

# Q edges at the smallest loads take about 15 ps, so the 10 ps step of the
# constraint runs would put two samples on them; these runs take a finer one.
FINE_STEP_LOAD = 0.01
FINE_STEP = 0.001
MEDIUM_STEP = 0.003


class DelayError(RuntimeError):
    pass


def clock_to_q(bench, header, clock_slew, load, vdd, output_edge, side=(), pin="D", prime=None):
    """Delay and transition of Q for data settled well before the clock, `pin` selected with `side`."""
    capture = Capture("setup", output_edge, clock_slew, DATA_SLEW, load, vdd, side, pin, "positive", prime)
    offset = capture.relaxed_offset(header)
    return settled_delay(bench, lambda settle: capture_stimulus(capture, offset, header, settle,
                                                                 step=delay_step(load)),
                         capture.primed, capture.expected, f"{output_edge} delay at {clock_slew} ns, {load} pF",
                         load, vdd, capture.ready_levels())


def clear_to_q(bench, header, reset, slew, load, vdd):
    """Delay and fall transition of Q from a falling reset pin, CLK held low and Q primed to 1."""
    return settled_delay(bench, lambda settle: clear_stimulus(reset, slew, load, vdd, header, settle,
                                                              step=delay_step(load)),
                         vdd, 0.0, f"clear delay at {slew} ns, {load} pF", load, vdd,
                         {"CLK": 0.0, "D": vdd, reset: vdd})


def settled_delay(bench, stimulus_for, primed, expected, what, load, vdd, levels):
    # Q must finish its edge inside the window, so a slow edge gets a longer one
    settle = 0.5 + 30.0 * load / vdd
    for _ in range(SETTLE_TRIES):
        result = bench.run(stimulus_for(settle))
        problem = ready_error(result, levels, primed, vdd)
        if problem:
            raise DelayError(f"the run of the {what} was not primed: {problem}")
        if result["transition"] is not None and abs(result["q_final"] - expected) <= 0.01 * vdd:
            return result["clock_to_q"], result["transition"]
        settle *= 2
    raise DelayError(f"Q did not complete its edge for the {what}, {vdd} V")


def delay_step(load):
    return FINE_STEP if load < FINE_STEP_LOAD else MEDIUM_STEP


def pin_capacitance(bench, header, pin, others, vdd, slew, direction):
    """Charge drawn from the pin's source over one edge, divided by the swing, in pF."""
    ramp = full_ramp(slew, header)
    start = 0.5
    stop = start + ramp + 0.5
    low, high = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    waves = [(pin, ((0.0, low), (start, low), (start + ramp, high)))]
    for name, level in others.items():
        waves.append((name, ((0.0, level), (stop, level))))
    stimulus = Stimulus(
        vdd=vdd, load=0.0005, waves=tuple(sorted(waves)), stop=stop,
        measure=(("kind", "charge"), ("current", pin), ("start", start - 0.05), ("stop", stop)))
    charge = bench.run(stimulus)["charge"]
    return abs(charge) / vdd * 1e12
