import os
import sys
from pathlib import Path

import numpy as np

from benches import thermal
from benches.segments import SegmentError, compose, run
from cowrie_meas.digital import read_window_log
from cowrie_meas.static import inl_pct

DECK = "benches/channel.sp"
LEVEL = ".param level=-0.24\n"

# -80%, -40%, 0, +40% and +80% of full scale, in mV. Each level runs as a segment of its own from
# power-up, side by side, so that the wall time is that of one level. The decoder's first window
# (tick at 12 us, as reset is released, to tick at 137 us) is counted at a constant input, and its
# duty is scored as the decoder counted it, before the alignment correction, which takes its slope
# from neighbouring windows (finding 20 of the design review). The monitor writes each window as
# it closes, so the segment ends there and not a frame later with the code. Each segment carries
# the circuit's white input-referred noise, sized by a .noise run at the same corner
# (benches/thermal.py), so that its edges do not keep one sampling phase as a noiseless run can.
LEVELS = [-240, -120, 0, 120, 240]

folder = Path(os.environ["SIGNOFF_DIR"])
try:
    floor = thermal.white_floor(folder / "noise_floor")
    decks = [
        (
            folder / f"segment_{index}",
            compose(
                DECK,
                {
                    LEVEL: f".param level={level * 1e-3:g}\n",
                    thermal.PLACEHOLDER: thermal.source(floor, thermal.length(DECK), index),
                },
            ),
        )
        for index, level in enumerate(LEVELS)
    ]
    reruns = run(decks)
except SegmentError as error:
    sys.exit(str(error))

means = []
for level, (segment, _) in zip(LEVELS, decks):
    log = read_window_log(segment / "decoder_windows.txt")
    # every closed window: each opened at the first rising edge after a tick (a time-out opens none)
    scored = log.duty
    if scored.size == 0:
        sys.exit(f"no counted window in {segment.name}")
    means.append(np.mean(scored))
    print(f"duty_{level:+d}mv = {means[-1]:.6f}")
    print(f"windows_{level:+d}mv = {scored.size}")

print(f"noise_floor_nv = {floor * 1e9:.1f}")
print(f"segment_reruns = {reruns}")
print(f"code_inl_pct = {inl_pct(LEVELS, means):.4f}")
