import os

import numpy as np

from cowrie_meas.digital import read_code_log
from cowrie_meas.dynamic import sine_fit

FRAME = 125e-6
RESET = 100e-9
TONE = 1e3
MIN_CODES = 20

times, codes, over = read_code_log(os.path.join(os.environ["SIGNOFF_DIR"], "decoder_codes.txt"))
if np.any(over):
    raise SystemExit("OVER asserted during the tone")

# the first window after reset has no older neighbour, so it is not corrected and not scored
windows = ((times - RESET) // FRAME).astype(int) - 2
keep = windows >= 2
if keep.sum() < MIN_CODES:
    raise SystemExit(f"{keep.sum()} scored codes, need {MIN_CODES}")
if np.any(np.diff(windows[keep]) != 1):
    raise SystemExit("scored codes are not from consecutive windows")

centres = RESET + (windows[keep] + 0.5) * FRAME
fit = sine_fit(centres, codes[keep].astype(float), TONE)
print(f"scored_codes = {keep.sum()}")
print(f"amplitude_codes = {fit.amplitude:.2f}")
print(f"sinad_db = {fit.sinad_db:.2f}")
