import os
import sys
from pathlib import Path

import numpy as np

from benches import thermal
from benches.segments import SegmentError, compose, run
from cowrie_meas.digital import read_code_log
from cowrie_meas.dynamic import sine_fit

TONE = 1e3
MIN_CODES = 20
SCORED = 5
DECK = "benches/tone.sp"
START = ".param start_phase=0\n"

# The record is simulated as four segments side by side, each from power-up, so that its wall time
# is about a quarter. Each segment scores five codes, and its source starts five frames (625 us, 225
# degrees of the tone) after the previous one's, so that the scored codes of all four lie on one
# grid of 20 frames. Each segment carries the circuit's white input-referred noise, sized by a .noise
# run at the same corner (benches/thermal.py), with a seed of its own.
SEGMENTS = [(0.0, 0.0), (625e-6, 225.0), (1250e-6, 450.0), (1875e-6, 675.0)]

# The segments start with the settings of the runner's first retry (Gear, 2 ns maximum step).
# signoff starts the tone last, so a stop late in a tone segment costs a whole segment of wall time
# again: with the 10 ns step, the segment that starts at 450 degrees stopped at 843.996 us, in a
# signoff sim and again in the CI run of commit 4d6213e. The shorter step costs about 20% more CPU
# time.

folder = Path(os.environ["SIGNOFF_DIR"])
try:
    floor = thermal.white_floor(folder / "noise_floor")
    decks = [
        (
            folder / f"segment_{index}",
            compose(
                DECK,
                {
                    START: f".param start_phase={phase:g}\n",
                    thermal.PLACEHOLDER: thermal.source(floor, thermal.length(DECK), index),
                },
            ),
        )
        for index, (_, phase) in enumerate(SEGMENTS)
    ]
    reruns = run(decks, niceness=0, start=1)
except SegmentError as error:
    sys.exit(str(error))

centres, codes = [], []
for (offset, _), (segment, _) in zip(SEGMENTS, decks):
    log = read_code_log(segment / "decoder_codes.txt")
    if np.any(log.over):
        sys.exit(f"OVER asserted in {segment.name}")
    # the first window after reset has no older neighbour, so its code is not corrected and not scored
    if log.code.size < SCORED + 1:
        sys.exit(f"{segment.name} gave {log.code.size} codes, need {SCORED + 1}")
    if np.any(log.open_tick[2 : SCORED + 1] != log.close_tick[1:SCORED]):
        sys.exit(f"scored codes of {segment.name} are not from consecutive windows")
    centres.append(log.centre[1 : SCORED + 1] + offset)
    codes.append(log.code[1 : SCORED + 1].astype(float))

centres, codes = np.concatenate(centres), np.concatenate(codes)
if codes.size < MIN_CODES:
    sys.exit(f"{codes.size} scored codes, need {MIN_CODES}")
fit = sine_fit(centres, codes, TONE)
print(f"noise_floor_nv = {floor * 1e9:.1f}")
print(f"segment_reruns = {reruns}")
print(f"scored_codes = {codes.size}")
print(f"amplitude_codes = {fit.amplitude:.2f}")
print(f"sinad_db = {fit.sinad_db:.2f}")
