import os

from cowrie_meas.edges import crossings, duty_frequency
from cowrie_meas.static import offset_mv
from cowrie_meas.wrdata import read_wrdata

SETTLE = 2e-6

time, (mod,) = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "offset.txt"))
rising, falling = crossings(time, mod, float(os.environ["SIGNOFF_VDD"]) / 2)
duty, frequency = duty_frequency(rising, falling, start=SETTLE, min_periods=8)
print(f"offset_mv = {offset_mv(duty):.4f}")
print(f"freq_mhz = {frequency / 1e6:.4f}")
