import os

import numpy as np

from cowrie_meas.digital import read_code_log
from cowrie_meas.static import inl_pct

# the levels and steps of the deck's input source
LEVELS_MV = [-240, -120, 0, 120, 240]
RAMPS = [(312.6e-6, 312.7e-6), (562.6e-6, 562.7e-6), (812.6e-6, 812.7e-6), (1062.6e-6, 1062.7e-6)]

log = read_code_log(os.path.join(os.environ["SIGNOFF_DIR"], "decoder_codes.txt"))
if np.any(log.over):
    raise SystemExit("OVER asserted during the channel run")

# The duty before the alignment correction is scored, because the correction takes its slope
# from the neighbouring windows, which may straddle a step.
scored = {level: [] for level in LEVELS_MV}
for index, (opened, closed, duty) in enumerate(zip(log.opened, log.closed, log.duty)):
    if any(opened <= stop and closed >= start for start, stop in RAMPS):
        continue
    level = LEVELS_MV[sum(opened > stop for _, stop in RAMPS)]
    scored[level].append(duty)
    print(f"duty_window_{index:02d} = {duty:.6f}")

empty = [level for level, values in scored.items() if not values]
if empty:
    raise SystemExit(f"no window wholly inside the levels {empty} mV")
means = [np.mean(scored[level]) for level in LEVELS_MV]
print(f"code_inl_pct = {inl_pct(LEVELS_MV, means):.4f}")
