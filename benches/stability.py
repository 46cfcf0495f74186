import os

import numpy as np

from cowrie_meas.loop import phase_margin, return_ratio, unity_gain_frequency
from cowrie_meas.wrdata import read_wrdata

folder = os.environ["SIGNOFF_DIR"]


def read(name, count):
    frequency, vectors = read_wrdata(os.path.join(folder, name), complex_values=True)
    if len(vectors) != count:
        raise ValueError(f"{name}: {len(vectors)} vectors, expected {count}")
    return frequency, vectors


frequency, (amp_p, amp_n, load_p, load_n, sum_p, sum_n) = read("stability_diff_voltage.txt", 6)
current_frequency, (probe_p, probe_n) = read("stability_diff_current.txt", 2)
cmfb_frequency, (out_p, out_n, vcm) = read("stability_cmfb.txt", 3)
if not (np.array_equal(frequency, current_frequency) and np.array_equal(frequency, cmfb_frequency)):
    raise ValueError("the ac runs have different sweeps")

# differential double injection, half of the unit current into each side with opposite signs
# each probe source carries current from the load side to the amplifier side
amp_current = probe_n - probe_p
load_current = amp_current + 1
diff_loop = return_ratio(amp_p - amp_n, load_p - load_n, amp_current, load_current)
_, pm_diff = phase_margin(frequency, diff_loop)

cmfb_response = 0.5 * (out_p + out_n) / vcm
_, pm_cmfb = phase_margin(frequency, cmfb_response / (1 - cmfb_response))

# op-amp gain in place, from the differential voltage run
gain = (amp_p - amp_n) / (sum_p - sum_n)
gbw = unity_gain_frequency(frequency, gain)

print(f"pm_diff_deg = {pm_diff:.2f}")
print(f"pm_cmfb_deg = {pm_cmfb:.2f}")
print(f"gbw_mhz = {gbw / 1e6:.2f}")
print(f"a0_db = {20 * np.log10(np.abs(gain[0])):.2f}")
