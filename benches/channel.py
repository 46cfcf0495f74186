import os

import numpy as np

from cowrie_meas.digital import read_code_log
from cowrie_meas.static import inl_pct

FRAME = 125e-6
RESET = 100e-9
LEVELS_MV = [-240, -120, 0, 120, 240]
STEPS = [RESET + (2 * index + 2.5) * FRAME for index in range(4)]
# longest modulator period at +-80%, by which a window may end late
LATE = 5e-6

times, codes, over = read_code_log(os.path.join(os.environ["SIGNOFF_DIR"], "decoder_codes.txt"))
if np.any(over):
    raise SystemExit("OVER asserted during the channel run")

# a code is emitted once the window after its own has closed
scored = {level: [] for level in LEVELS_MV}
for time, code in zip(times, codes):
    window = int((time - RESET) // FRAME) - 2
    start, stop = RESET + window * FRAME, RESET + (window + 1) * FRAME + LATE
    inside = [step for step in STEPS if start < step < stop]
    if window < 1 or inside:
        continue
    level = LEVELS_MV[int(np.searchsorted(STEPS, start))]
    scored[level].append(code)
    print(f"code_window_{window:02d} = {code}")

empty = [level for level, values in scored.items() if not values]
if empty:
    raise SystemExit(f"no window wholly inside the levels {empty} mV")
means = [np.mean(scored[level]) for level in LEVELS_MV]
print(f"code_inl_pct = {inl_pct(LEVELS_MV, means):.4f}")
