import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import model, thermal
from benches.segments import SegmentError, compose, run
from cowrie_meas.digital import read_code_log
from cowrie_meas.dynamic import sine_fit

TONE = 1e3
AMPLITUDE = 0.891
MIN_CODES = 20
SCORED = 5
DECK = "benches/tone.sp"
START = ".param start_phase=0\n"
RELEASE = 12e-6
# the k-th code of the model and of the transistors measure the same frame when they leave within
# a few modulator periods of each other
CODE_TIME_MATCH = 20e-6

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


def scored_codes(log, name):
    """Codes 1 to SCORED of a segment's log, with their window centres."""
    if np.any(log.over):
        raise SegmentError(f"OVER asserted in {name}")
    # the first window after reset has no older neighbour, so its code is not corrected and not scored
    if log.code.size < SCORED + 1:
        raise SegmentError(f"{name} gave {log.code.size} codes, need {SCORED + 1}")
    if np.any(log.open_tick[2 : SCORED + 1] != log.close_tick[1:SCORED]):
        raise SegmentError(f"scored codes of {name} are not from consecutive windows")
    return log.centre[1 : SCORED + 1], log.code[1 : SCORED + 1].astype(float), log.time[1 : SCORED + 1]


def model_codes(path, times, name):
    """The model's codes of the frames that the transistors' codes at `times` measured."""
    codes = np.loadtxt(path, ndmin=2)
    if codes.shape[1] != 3 or codes.shape[0] < SCORED + 1:
        raise SegmentError(f"the model gave {codes.shape[0]} codes in {name}, need {SCORED + 1}")
    scored = codes[1 : SCORED + 1]
    if np.any(scored[:, 2] != 0):
        raise SegmentError(f"OVER asserted in the model's codes of {name}")
    apart = np.abs(scored[:, 0] * 1e-9 - times)
    if np.any(apart > CODE_TIME_MATCH):
        raise SegmentError(f"the model's codes of {name} leave up to {apart.max() * 1e6:.1f} us from the transistors'")
    return scored[:, 1]


folder = Path(os.environ["SIGNOFF_DIR"])
fit_folder = folder / "model"
try:
    floor = thermal.white_floor(folder / "noise_floor")
    stop = thermal.length(DECK)
    decks = [
        (
            folder / f"segment_{index}",
            compose(
                DECK,
                {
                    START: f".param start_phase={phase:g}\n",
                    thermal.PLACEHOLDER: thermal.source(floor, stop, index),
                },
            ),
        )
        for index, (_, phase) in enumerate(SEGMENTS)
    ]

    # the model's fit at this corner runs beside the segments: its block runs, and the modulator at
    # zero input with the segments' settings for the loop delay
    zero = model.transistor_decks(fit_folder, {"zero": 0.0})
    with ThreadPoolExecutor(1) as pool:
        fitting = pool.submit(model.fit, fit_folder)
        reruns = run(decks + zero, niceness=0, start=1)
        blocks, comparator_delay, _ = fitting.result()
    model.compile_model(fit_folder)
    parameters = model.fit_loop_delay(fit_folder, blocks, model.transistor_duty(zero[0][0])[1])
    model.write_parameters(fit_folder / "tone.params", dict(parameters, noise_density_v=0.0))

    # the model on each segment's own input: the tone and the same noise samples, its own noise off
    runs = {}
    for index, (_, phase) in enumerate(SEGMENTS):
        times, values = thermal.samples(floor, stop, index)
        lines = [f"{time:.9e} {value:.4e}" for time, value in zip(times, values)]
        (fit_folder / f"noise_{index}.txt").write_text("\n".join(lines) + "\n")
        (fit_folder / f"segment_{index}.stim").write_text(
            f"tone {AMPLITUDE} {TONE:g} {phase:g}\nwaveform noise_{index}.txt\n"
        )
        runs[index] = model.start_model(
            fit_folder, f"segment_{index}", "tone.params", f"segment_{index}.stim", stop, release=RELEASE
        )
    for index, process in runs.items():
        model.finish_model(fit_folder, f"segment_{index}", process)

    centres, codes, modelled = [], [], []
    for (offset, _), (segment, _) in zip(SEGMENTS, decks):
        centre, code, times = scored_codes(read_code_log(segment / "decoder_codes.txt"), segment.name)
        centres.append(centre + offset)
        codes.append(code)
        modelled.append(model_codes(fit_folder / f"codes_{segment.name}.txt", times, segment.name))
except (SegmentError, model.FitError, OSError, ValueError) as error:
    sys.exit(f"tone: {error}")

centres, codes, modelled = np.concatenate(centres), np.concatenate(codes), np.concatenate(modelled)
if codes.size < MIN_CODES:
    sys.exit(f"{codes.size} scored codes, need {MIN_CODES}")
fit = sine_fit(centres, codes, TONE)
model_fit = sine_fit(centres, modelled, TONE)
difference = modelled - codes

print(f"noise_floor_nv = {floor * 1e9:.1f}")
print(f"segment_reruns = {reruns}")
print(f"scored_codes = {codes.size}")
print(f"amplitude_codes = {fit.amplitude:.2f}")
print(f"sinad_db = {fit.sinad_db:.2f}")
print(f"model_loop_delay_ns = {model.loop_delay(parameters, comparator_delay) * 1e9:.3f}")
print(f"model_amplitude_codes = {model_fit.amplitude:.2f}")
print(f"model_sinad_db = {model_fit.sinad_db:.2f}")
for index, (centre, code, other) in enumerate(zip(centres, codes, modelled)):
    print(f"code {index:2d} at {centre * 1e6:7.1f} us: transistors {code:5.0f}, model {other:5.0f}, "
          f"difference {other - code:+3.0f}")
print(f"code_difference_mean_lsb = {difference.mean():.2f}")
print(f"code_difference_rms_lsb = {np.sqrt(np.mean(difference**2)):.2f}")
print(f"code_difference_largest_lsb = {np.max(np.abs(difference)):.0f}")
