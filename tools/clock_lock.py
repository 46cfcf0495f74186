"""Counting error of the decoder's clock at steady inputs, for an ideal modulator.

An ideal first-order asynchronous sigma-delta modulator at duty D = (1 + x) / 2, with x the input
over the 300 mV full scale, has the period T0 / (4 D (1 - D)). Its first rising edge has a random
phase against the 256 MHz clock, and each high phase is counted as the clock instants inside it
(the decoder's synchronizer delays both edges alike, which is left out). A window is the whole
periods that span about one 125 us frame. Where the period is close to a whole number of clocks,
the rounding of every high phase goes the same way and the counted duty is off by up to one clock
a period. This prints how often, over duty cycles spread evenly across +-80% of full scale, the
counted duty is off by more than 1e-3 and 2e-3 (2e-3 of duty is 0.2% of full scale at the input),
first for a noiseless modulator and then with white input-referred noise of density FLOOR. The
noise moves each edge: a phase driven by V = 0.3 V (1 -+ x) for a time t ends late or early by a
Gaussian time of variance (FLOOR^2 / 2) t / V^2, and the edges after it move with it. Fixed seed;
run with `python3 tools/clock_lock.py`.
"""

import numpy as np

CLOCK = 256e6
FRAME = 125e-6
FULL_SCALE = 0.3
T0 = 1 / 2.1402e6  # zero-input limit cycle at tt_1v20_27c, extracted core (CI run of d6f5eb5)
# white floor of the input-referred noise at tt_1v20_27c, from the .noise run in the channel bench
# (signoff sim of the channel at tt_1v20_27c, extracted op-amp and comparator)
FLOOR = 126.2e-9
LEVELS = 4001
SEED = 1


def counted_duty(duty, phase, floor, rng):
    """Counted duty and the modulator's own duty over the same whole periods."""
    x = 2 * duty - 1
    period = T0 / (4 * duty * (1 - duty))
    whole = int(round(FRAME / period))
    high = np.full(whole, duty * period)
    low = np.full(whole, (1 - duty) * period)
    if floor:
        high += rng.normal(0, floor * np.sqrt(duty * period / 2) / (FULL_SCALE * (1 - x)), whole)
        low += rng.normal(0, floor * np.sqrt((1 - duty) * period / 2) / (FULL_SCALE * (1 + x)), whole)
    rises = phase + np.concatenate([[0.0], np.cumsum(high + low)])
    count = np.ceil((rises[:-1] + high) * CLOCK) - np.ceil(rises[:-1] * CLOCK)
    total = np.ceil(rises[-1] * CLOCK) - np.ceil(rises[0] * CLOCK)
    return count.sum() / total, high.sum() / (rises[-1] - rises[0])


def report(name, floor):
    rng = np.random.default_rng(SEED)
    duties = np.linspace(0.1, 0.9, LEVELS)
    error = np.array([np.subtract(*counted_duty(d, rng.uniform(0, 1 / CLOCK), floor, rng)) for d in duties])
    print(f"{name}_worst_error = {np.abs(error).max():.2e}")
    print(f"{name}_rms_error = {np.sqrt(np.mean(error**2)):.2e}")
    print(f"{name}_share_over_1e-3 = {np.mean(np.abs(error) > 1e-3):.4f}")
    print(f"{name}_share_over_2e-3 = {np.mean(np.abs(error) > 2e-3):.4f}")


def main():
    print(f"levels = {LEVELS}")
    report("noiseless", 0.0)
    report("noise", FLOOR)


if __name__ == "__main__":
    main()
