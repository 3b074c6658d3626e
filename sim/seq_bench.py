# ------------------------------------------------------------------------------
# seq_bench.py  Self-checking sequencer bench against the reference model
# ------------------------------------------------------------------------------

import argparse
import os
import random
import sys
import tempfile
from pathlib import Path

from seq_model import ARM1, NAMES, REST_CYCLES, RTL, SHORT, SLEEP, TAIL2, WAKE_CYCLES, Inputs, Run, started

SEED = 20261221
RANDOM_STEPS = 600
FREE_CYCLES = 6000
PULSE = dict(width=3, gap=2)
PULSE_CYCLES = 2 * (2 + PULSE["width"] + 1) + PULSE["gap"] + 1


# ------------------------------------------------------------------------------
# Directed stimulus
# ------------------------------------------------------------------------------

def fire_and_pd_in_every_state(run):
    for offset in range(PULSE_CYCLES + 2):
        run.user.fire(Inputs(code=offset % 64, **PULSE))
        run.cycle(1 + offset)
        run.cycle(1, pd_req=1, fire=1, width=50, code=63)
        run.cycle(1, pd_req=0, fire=0)
        run.until(SHORT)
        run.cycle(REST_CYCLES + 6)

    # SLEEP, then each WAKE cycle
    for offset in range(WAKE_CYCLES + 2):
        run.until(SLEEP, pd_req=1)
        run.cycle(3, pd_req=1)
        run.cycle(1 + offset, pd_req=0)
        run.cycle(1, fire=1, pd_req=1, code=offset, width=2, gap=1)
        run.cycle(1, fire=0, pd_req=0)
        run.until(SHORT)
        run.cycle(REST_CYCLES + 6)


def fire_after_pd_release(run):
    for delay in range(WAKE_CYCLES + 6):
        run.until(SLEEP, pd_req=1)
        run.cycle(4, pd_req=1)
        run.cycle(delay, pd_req=0)
        run.user.fire(Inputs(code=20 + delay, range=delay % 2, width=2 + delay, gap=1))
        run.cycle(2 * delay + 20)
        run.until(SHORT)
        run.cycle(REST_CYCLES + 4)


def widths_and_gaps(run):
    for width in (0, 1, 100, 255):
        for gap in (0, 255):
            run.user.fire(Inputs(code=width % 64, range=1, width=width, gap=gap))
            run.cycle(4)
            run.until(SHORT)
            run.cycle(REST_CYCLES + 4)


def rest_through_sleep(run):
    # A PD_REQ pulse at each cycle around the end of a pulse, FIRE held
    for offset in range(6):
        for length in (1, 3):
            run.user.fire(Inputs(code=30 + offset, width=2, gap=0))
            run.until(TAIL2)
            run.user.fire(Inputs(code=50 + offset, range=1, width=3, gap=1))
            run.cycle(offset)
            run.cycle(length, pd_req=1)
            run.cycle(1, pd_req=0)
            run.until(SHORT)
            run.cycle(REST_CYCLES + 4)


def reset_in_every_state(run):
    for offset in range(PULSE_CYCLES + 2):
        run.user.fire(Inputs(code=offset, **PULSE))
        run.cycle(1 + offset)
        run.cycle(2, rst_n=0)
        run.cycle(1, rst_n=1)
        run.until(SHORT)
        run.cycle(REST_CYCLES + 4)

    # SLEEP and each WAKE cycle
    for offset in range(WAKE_CYCLES + 2):
        run.until(SLEEP, pd_req=1)
        run.cycle(3, pd_req=1)
        run.cycle(offset, pd_req=0)
        run.cycle(1, rst_n=0)
        run.cycle(1, rst_n=1)
        run.until(SHORT)
        run.cycle(4)


# ------------------------------------------------------------------------------
# Random stimulus
# ------------------------------------------------------------------------------

def randomised(run, generator, steps):
    for _ in range(steps):
        choice = generator.random()
        if choice < 0.35 and run.user.request is None:
            run.user.fire(Inputs(code=generator.randrange(64), range=generator.randrange(2),
                                 width=generator.choice([0, 1, 2, 5, 17, 100, 101, 255, generator.randrange(256)]),
                                 gap=generator.choice([0, 1, 3, 9, 255, generator.randrange(256)])))
        elif choice < 0.5:
            run.cycle(generator.randrange(1, 30), pd_req=1)
        elif choice < 0.6:
            run.cycle(1, fire=1, code=generator.randrange(64), width=generator.randrange(256),
                      gap=generator.randrange(256))
            run.cycle(1, fire=0)
        elif choice < 0.63:
            run.cycle(generator.randrange(1, 3), rst_n=0)
            run.cycle(1, rst_n=1)
        run.cycle(generator.randrange(1, 40), pd_req=0)


def free_fire(run, generator, cycles):
    # FIRE and the settings change at arbitrary cycles, with no handshake
    for _ in range(cycles):
        run.cycle(1, fire=int(generator.random() < 0.3), pd_req=int(generator.random() < 0.04),
                  code=generator.randrange(64), range=generator.randrange(2),
                  width=generator.choice([0, 1, 3, 100, 101, 255, generator.randrange(8)]),
                  gap=generator.choice([0, 2, 255, generator.randrange(8)]))
    run.cycle(1, fire=0, pd_req=0)


def stimulus(seed=SEED, steps=RANDOM_STEPS, free=FREE_CYCLES):
    run = started(Run())
    fire_and_pd_in_every_state(run)
    fire_after_pd_release(run)
    rest_through_sleep(run)
    widths_and_gaps(run)
    reset_in_every_state(run)
    generator = random.Random(seed)
    randomised(run, generator, steps)
    free_fire(run, generator, free)
    return run


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def mismatches(trace, expected):
    if len(trace) != len(expected):
        raise RuntimeError(f"trace of {len(trace)} rows against {len(expected)} expected")
    return [cycle for cycle, (got, want) in enumerate(zip(trace, expected)) if got != want]


def state(line):
    return line.split()[2]


def shorted(line):
    return state(line)[:4] == "1100"


def reset_between(inputs, first, last):
    return any(not step.rst_n for step in inputs[first:last + 1])


def rests(trace, inputs):
    """Shorted cycles from each TAIL2 to the next ARM1, unless a reset came between."""
    found = []
    ends = [k for k, line in enumerate(trace) if state(line) == TAIL2]
    for end in ends:
        start = next((k for k in range(end + 1, len(trace)) if state(trace[k]) == ARM1), None)
        if start is not None and not reset_between(inputs, end + 1, start):
            found.append(sum(shorted(line) for line in trace[end + 1:start]))
    if not found:
        raise RuntimeError("no pulse followed another, so no rest was seen")
    return found


def run_length(trace, start, row):
    length = 0
    while start + length < len(trace) and state(trace[start + length]) == row:
        length += 1
    return length


def period_margins(trace, inputs):
    """ARM1 to ARM1 of back-to-back pulses less 2W + G + 39 cycles, W and G as the trace gives them."""
    margins = []
    starts = [k for k, line in enumerate(trace) if state(line) == ARM1]
    for first, second in zip(starts, starts[1:]):
        if reset_between(inputs, first + 1, second):
            continue
        width = run_length(trace, first + 2, state(trace[first + 2]))
        gap = run_length(trace, first + 3 + width, state(trace[first + 3 + width])) - 1
        margins.append(second - first - (2 * width + gap + 7 + REST_CYCLES))
    if not margins:
        raise RuntimeError("no pulse followed another, so no period was seen")
    return margins


def guard_violations(trace, inputs):
    """Edges that move a bottom switch with EN high on either side, or a top switch with EN.

    RST_N is left out, because it stops a pulse at once by design.
    """
    count = 0
    for k, (before, after) in enumerate(zip(trace, trace[1:])):
        old, new = state(before), state(after)
        if set(old + new) - set("01") or reset_between(inputs, k + 1, k + 1):
            continue
        bottom = old[2:4] != new[2:4]
        top = old[:2] != new[:2]
        enable = old[4] + new[4]
        if (bottom and enable != "00") or (top and enable[0] != enable[1]):
            count += 1
    return count


def describe(run, trace, cycles, limit=10):
    for cycle in cycles[:limit]:
        got, want = trace[cycle], run.expected[cycle]
        state = NAMES.get(want.split()[2], "?")
        print(f"cycle {cycle}: RTL {got}, model {want} ({state}), inputs {run.inputs[cycle]}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args()

    run = stimulus(arguments.seed)
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="seq_bench_")
    trace = run.simulate(Path(folder), [path.resolve() for path in arguments.rtl])
    failed = mismatches(trace, run.expected)
    describe(run, trace, failed)

    print(f"cycles = {len(trace)}")
    print(f"failures = {len(failed)}")
    print(f"rest_cycles_min = {min(rests(trace, run.inputs))}")
    print(f"period_margin_min = {min(period_margins(trace, run.inputs))}")
    print(f"guard_violations = {guard_violations(trace, run.inputs)}")


if __name__ == "__main__":
    main()
