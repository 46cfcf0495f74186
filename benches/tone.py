import os

import numpy as np

from cowrie_meas.digital import read_code_log
from cowrie_meas.dynamic import sine_fit

TONE = 1e3
MIN_CODES = 20

log = read_code_log(os.path.join(os.environ["SIGNOFF_DIR"], "decoder_codes.txt"))
if np.any(log.over):
    raise SystemExit("OVER asserted during the tone")

# the first window after reset has no older neighbour, so its code is not corrected and not scored
scored = slice(1, None)
centres, codes = log.centre[scored], log.code[scored].astype(float)
if codes.size < MIN_CODES:
    raise SystemExit(f"{codes.size} scored codes, need {MIN_CODES}")
if np.any(log.open_tick[scored][1:] != log.close_tick[scored][:-1]):
    raise SystemExit("scored codes are not from consecutive windows")

fit = sine_fit(centres, codes, TONE)
print(f"scored_codes = {codes.size}")
print(f"amplitude_codes = {fit.amplitude:.2f}")
print(f"sinad_db = {fit.sinad_db:.2f}")
