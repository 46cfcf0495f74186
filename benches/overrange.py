import os

import numpy as np

from cowrie_meas.edges import crossings, duty_frequency, recovery_time
from cowrie_meas.wrdata import read_wrdata

VCM = 0.35
LEAD = 5e-6
EDGE = 100e-9
OVER = 20e-6
RELEASE = LEAD + EDGE + OVER
STEADY = 6e-6

time, (mod, diff, outp, outn) = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "overrange.txt"))
rising, falling = crossings(time, mod, float(os.environ["SIGNOFF_VDD"]) / 2)
steady_start = time[-1] - STEADY
if steady_start < RELEASE + EDGE:
    raise SystemExit(f"run ends at {time[-1]:.3g} s, too early for a {STEADY:.3g} s steady window after the release")

# the applied level must be the one each window assumes
for start, stop, level in ((0, LEAD, 150), (LEAD + EDGE, RELEASE, 330), (RELEASE + EDGE, time[-1], 150)):
    applied = diff[(time >= start) & (time <= stop)] * 1e3
    if applied.size == 0 or np.max(np.abs(applied - level)) > 0.01:
        raise SystemExit(f"input between {start:.3g} s and {stop:.3g} s is not {level} mV")

# +110% must stop the loop for most of the step
edges = np.concatenate([rising, falling])
held = RELEASE - np.max(edges[edges < RELEASE], initial=0.0)
if held < OVER / 2:
    raise SystemExit(f"mod switched {held * 1e6:.3g} us before the release, so +110% did not stop the loop")

if np.count_nonzero(rising >= RELEASE) < 2:
    raise SystemExit(f"mod makes no whole period after the release at {RELEASE * 1e6:.3g} us, it never came back")

try:
    duty, _ = duty_frequency(rising, falling, start=steady_start, min_periods=5)
    recovery = recovery_time(rising, falling, RELEASE, duty)
except ValueError as error:
    raise SystemExit(f"over-range recovery cannot be judged: {error}")

# the steady window must hold recovered periods only
if RELEASE + recovery > steady_start:
    raise SystemExit(f"recovered at {RELEASE + recovery:.3g} s, inside the steady window from {steady_start:.3g} s")

print(f"steady_duty = {duty:.5f}")
print(f"recovery_us = {recovery * 1e6:.3f}")
print(f"held_us = {held * 1e6:.3f}")

# integrator outputs from the over-range step on, since the operating point that starts the loop
# already holds them at the rails
after = time >= LEAD
outp, outn = outp[after], outn[after]
for name, deviation in (("outp", outp - VCM), ("outn", outn - VCM), ("diff", outp - outn)):
    print(f"peak_{name}_mv = {deviation[np.argmax(np.abs(deviation))] * 1e3:.1f}")
print(f"peak_output_mv = {np.max(np.abs([outp - VCM, outn - VCM])) * 1e3:.1f}")
