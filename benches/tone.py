import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from cowrie_meas.digital import read_code_log
from cowrie_meas.dynamic import sine_fit

TONE = 1e3
MIN_CODES = 20
DECK = Path("benches/tone.sp")
DECODER = Path("benches/decoder.inc")

# The record is simulated as two segments side by side, each from power-up, so that its wall time
# is halved. The second segment's source starts 1.25 ms (450 degrees) later in the tone, and its
# codes are placed 1.25 ms later.
SEGMENTS = [(0.0, 0.0), (1.25e-3, 450.0)]

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
title, body = DECK.read_text().split("\n", 1)
if ".param start_phase=0\n" not in body or f".include {DECODER}\n" not in body:
    sys.exit(f"{DECK}: no start_phase parameter or no decoder")

runs = []
for index, (_, phase) in enumerate(SEGMENTS):
    segment = folder / f"segment_{index}"
    segment.mkdir(exist_ok=True)
    # ngspice reads an included file as it is, so the decoder's lines are placed in the deck with
    # the project's root filled in
    deck = (
        f"{title} (segment {index})\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        + body.replace(".param start_phase=0\n", f".param start_phase={phase:g}\n")
        .replace(f".include {DECODER}\n", DECODER.read_text().replace("$ROOT", str(root)))
    )
    (segment / "segment.sp").write_text(deck)
    log = open(segment / "segment.log", "w")
    runs.append((segment, log, subprocess.Popen(["ngspice", "-b", "segment.sp"], cwd=segment, stdout=log, stderr=subprocess.STDOUT)))

failed = []
for segment, log, process in runs:
    process.wait()
    log.close()
    text = (segment / "segment.log").read_text()
    trouble = ("Timestep too small", "simulation(s) aborted", "rror", "Unable to open", "mismatched XSPICE")
    if process.returncode or any(word in text for word in trouble):
        failed.append(segment.name)
if failed:
    sys.exit(f"ngspice failed in {', '.join(failed)}; see segment.log there")

centres, codes = [], []
for (offset, _), (segment, _, _) in zip(SEGMENTS, runs):
    log = read_code_log(segment / "decoder_codes.txt")
    if np.any(log.over):
        sys.exit(f"OVER asserted in {segment.name}")
    # the first window after reset has no older neighbour, so its code is not corrected and not scored
    if np.any(log.open_tick[2:] != log.close_tick[1:-1]):
        sys.exit(f"scored codes of {segment.name} are not from consecutive windows")
    centres.append(log.centre[1:] + offset)
    codes.append(log.code[1:].astype(float))
    print(f"scored_codes_segment_{segment.name[-1]} = {log.code.size - 1}")

centres, codes = np.concatenate(centres), np.concatenate(codes)
if codes.size < MIN_CODES:
    sys.exit(f"{codes.size} scored codes, need {MIN_CODES}")
fit = sine_fit(centres, codes, TONE)
print(f"scored_codes = {codes.size}")
print(f"amplitude_codes = {fit.amplitude:.2f}")
print(f"sinad_db = {fit.sinad_db:.2f}")
