import os

import numpy as np

from cowrie_meas.edges import crossings, duty_frequency
from cowrie_meas.wrdata import read_wrdata

SETTLE = 5e-6

time, (mod, supply_current) = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "limit_cycle.txt"))
vdd = float(os.environ["SIGNOFF_VDD"])
rising, falling = crossings(time, mod, vdd / 2)
duty, frequency = duty_frequency(rising, falling, start=SETTLE, min_periods=20)

# supply power over the same whole periods
first = rising[rising >= SETTLE][0]
last = rising[-1]
inside = (time >= first) & (time <= last)
energy = np.trapezoid(-supply_current[inside] * vdd, time[inside])
power = energy / (last - first)

print(f"freq_mhz = {frequency / 1e6:.4f}")
print(f"power_uw = {power * 1e6:.3f}")
print(f"duty_zero = {duty:.5f}")
