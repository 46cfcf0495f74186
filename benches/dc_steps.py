import os

import numpy as np

from cowrie_meas.edges import crossings, duty_frequency
from cowrie_meas.static import inl_pct
from cowrie_meas.wrdata import read_wrdata

LEVELS_MV = np.arange(-240, 241, 30)
LEAD_IN = 10e-6
DWELL = 9e-6
SETTLE = 2e-6

time, (mod, diff) = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "dc_steps.txt"))
rising, falling = crossings(time, mod, float(os.environ["SIGNOFF_VDD"]) / 2)

duties = []
for index, level in enumerate(LEVELS_MV):
    start, stop = LEAD_IN + index * DWELL + SETTLE, LEAD_IN + (index + 1) * DWELL
    # the applied level must be the one this window assumes
    applied = diff[(time >= start) & (time <= stop)] * 1e3
    if applied.size == 0 or np.max(np.abs(applied - level)) > 0.01:
        raise SystemExit(f"input between {start:.3g} s and {stop:.3g} s is not {level} mV")
    duty, _ = duty_frequency(rising, falling, start=start, stop=stop, min_periods=3)
    duties.append(duty)
    print(f"duty_{index:02d} = {duty:.5f}")

print(f"inl_pct = {inl_pct(LEVELS_MV, duties):.4f}")
