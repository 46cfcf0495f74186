"""Counting error of the decoder's clock at steady inputs, for an ideal modulator.

An ideal first-order asynchronous sigma-delta modulator at duty D has the period
T0 / (4 D (1 - D)). Its rising edges fall on a uniform grid with a random phase against the
256 MHz clock, and each high phase is counted as the clock instants inside it (the decoder's
synchronizer delays both edges alike, which is left out). A window is the whole periods that span about one 125 us frame. Where the
period is close to a whole number of clocks, the rounding of every high phase goes the same way
and the counted duty is off by up to one clock a period. This prints how often, over duty cycles
spread evenly across +-80% of full scale, the counted duty is off by more than 1e-3 and 2e-3
(2e-3 of duty is 0.2% of full scale at the input). Fixed seed; run with `python3
tools/clock_lock.py`.
"""

import numpy as np

CLOCK = 256e6
FRAME = 125e-6
T0 = 1 / 2.1402e6  # zero-input limit cycle at tt_1v20_27c, extracted core (CI run of d6f5eb5)
LEVELS = 4001
SEED = 1


def counted_duty(duty, phase):
    period = T0 / (4 * duty * (1 - duty))
    whole = int(round(FRAME / period))
    rises = phase + np.arange(whole + 1) * period
    high = np.ceil((rises[:-1] + duty * period) * CLOCK) - np.ceil(rises[:-1] * CLOCK)
    total = np.ceil(rises[-1] * CLOCK) - np.ceil(rises[0] * CLOCK)
    return high.sum() / total


def main():
    rng = np.random.default_rng(SEED)
    duties = np.linspace(0.1, 0.9, LEVELS)
    error = np.array([counted_duty(d, rng.uniform(0, 1 / CLOCK)) - d for d in duties])
    print(f"levels = {LEVELS}")
    print(f"worst_error = {np.abs(error).max():.2e}")
    print(f"rms_error = {np.sqrt(np.mean(error**2)):.2e}")
    print(f"share_over_1e-3 = {np.mean(np.abs(error) > 1e-3):.4f}")
    print(f"share_over_2e-3 = {np.mean(np.abs(error) > 2e-3):.4f}")


if __name__ == "__main__":
    main()
