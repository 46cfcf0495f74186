import os

import numpy as np

from cowrie_meas.edges import crossings, duty_frequency
from cowrie_meas.wrdata import read_wrdata

RAMP_END = 20e-6
TAIL = 40e-6

time, (mod, probe) = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"))
rising, falling = crossings(time, mod, float(os.environ["SIGNOFF_VDD"]) / 2)
_, frequency = duty_frequency(rising, falling, start=TAIL, min_periods=10)

tail = time >= TAIL
current = np.trapezoid(probe[tail], time[tail]) / (time[-1] - TAIL)
print(f"freq_mhz = {frequency / 1e6:.4f}")
print(f"ibias_ua = {current * 1e6:.3f}")
