import os

import numpy as np

from cowrie_meas.loop import phase_margin, return_ratio
from cowrie_meas.wrdata import read_wrdata

folder = os.environ["SIGNOFF_DIR"]
frequency, (drive, sink) = read_wrdata(os.path.join(folder, "bias_loop_voltage.txt"), complex_values=True)
current_frequency, (probe,) = read_wrdata(os.path.join(folder, "bias_loop_current.txt"), complex_values=True)
if not np.array_equal(frequency, current_frequency):
    raise ValueError("the ac runs have different sweeps")

# the probe source carries current from the sink side to the drive side
drive_current = -probe
loop = return_ratio(drive, sink, drive_current, drive_current + 1)
crossing, margin = phase_margin(frequency, loop, above=frequency[0])

print(f"pm_deg = {margin:.2f}")
print(f"crossing_mhz = {crossing / 1e6:.4f}")
print(f"dc_gain_db = {20 * np.log10(np.abs(loop[0])):.2f}")
