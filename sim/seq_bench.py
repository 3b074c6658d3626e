# ------------------------------------------------------------------------------
# seq_bench.py  Self-checking sequencer bench against the reference model
# ------------------------------------------------------------------------------

import argparse
import os
import random
import sys
import tempfile
from pathlib import Path

from seq_model import NAMES, REST_CYCLES, RTL, SHORT, SLEEP, WAKE_CYCLES, Inputs, Run, started

SEED = 20261221
RANDOM_STEPS = 600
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


def stimulus(seed=SEED, steps=RANDOM_STEPS):
    run = started(Run())
    fire_and_pd_in_every_state(run)
    fire_after_pd_release(run)
    widths_and_gaps(run)
    reset_in_every_state(run)
    randomised(run, random.Random(seed), steps)
    return run


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def mismatches(trace, expected):
    if len(trace) != len(expected):
        raise RuntimeError(f"trace of {len(trace)} rows against {len(expected)} expected")
    return [cycle for cycle, (got, want) in enumerate(zip(trace, expected)) if got != want]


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


if __name__ == "__main__":
    main()
