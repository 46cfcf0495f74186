"""Runs a WAV record through the real-number model and the decoder RTL, and writes the codes as a
16-bit WAV at 8 kS/s and a picture of input and output:
python3 tools/convert.py RECORD.wav --params MODEL.params [--gain=G] [--channel N] [--output STEM]"""
import argparse
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.io import wavfile

from cowrie_meas.static import CODE_SPAN, FULL_SCALE_MV, code_to_duty, duty_to_mv

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [ROOT / "model/cowrie_model.sv", ROOT / "model/cowrie_model_bench.sv", ROOT / "rtl/cowrie_decoder.sv"]
SAMPLE_RATE = 8000
FRAME_NS = 125_000
RELEASE_NS = 1_000
# a frame's code leaves when the next frame's window closes, just after the second tick from its own
CODE_DELAY_FRAMES = 2
# a piece runs on for half a frame after its last code is due, so that a late code still lands
TAIL_NS = FRAME_NS // 2
# A time-out sends its code 4 clocks after the tick, and an edge takes at least 20, so a code that
# leaves this soon after a tick came from a time-out. It is the code of the frame before, late by one
# frame because its window's successor never closed.
TIMEOUT_NS = 50
LEAD_FRAMES = 4
SEED = 7
JOBS = 4
ZERO_CODE = CODE_SPAN // 2
# a 13-bit code fills the upper bits of a 16-bit sample
SAMPLE_SHIFT = 3


class ConvertError(RuntimeError):
    pass


def parse_gain(text):
    """Gain as a plain factor ("0.5") or in dB ("-6dB")."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(dB)?\s*", str(text), re.IGNORECASE)
    if not match:
        raise ConvertError(f"gain {text!r} is neither a factor nor a number of dB")
    value = float(match.group(1))
    factor = 10 ** (value / 20) if match.group(2) else value
    if not math.isfinite(factor):
        raise ConvertError(f"gain {text!r} is not finite")
    return factor


def full_scale(data):
    """Samples of a WAV as scipy.io.wavfile reads them, in fractions of full scale."""
    kind = data.dtype
    if kind == np.uint8:
        return (data.astype(float) - 128.0) / 128.0
    if np.issubdtype(kind, np.signedinteger):
        # narrower depths come left-justified in the next wider type
        return data.astype(float) / 2.0 ** (8 * kind.itemsize - 1)
    if np.issubdtype(kind, np.floating):
        return data.astype(float)
    raise ConvertError(f"samples of type {kind} are not PCM or float")


def read_record(path, channel=None):
    """(sample rate, samples in fractions of full scale) of one channel of a WAV file."""
    path = Path(path)
    if not path.is_file():
        raise ConvertError(f"{path}: {'not a file' if path.exists() else 'no such file'}")
    try:
        rate, data = wavfile.read(path)
    except (ValueError, OSError, EOFError, IndexError, struct.error) as error:
        raise ConvertError(f"{path}: not a readable WAV file ({error})") from None
    if rate <= 0:
        raise ConvertError(f"{path}: sample rate {rate}")
    channels = 1 if data.ndim == 1 else data.shape[1]
    if data.shape[0] == 0:
        raise ConvertError(f"{path}: no samples")

    if channel is None:
        if channels > 1:
            raise ConvertError(f"{path}: {channels} channels, choose one with CHANNEL=1 to {channels}")
        channel = 1
    if not 1 <= channel <= channels:
        raise ConvertError(f"{path}: channel {channel} of {channels}")
    samples = full_scale(data if data.ndim == 1 else data[:, channel - 1])
    if not np.all(np.isfinite(samples)):
        raise ConvertError(f"{path}: samples that are not finite")
    return int(rate), samples


def frame_count(samples, rate):
    """Frames of 125 us that the record covers, the last one possibly in part."""
    return -(-samples * SAMPLE_RATE // rate)


def plan(frames, pieces):
    """Frame ranges [first, end) of the pieces, as even as whole frames allow."""
    pieces = max(1, min(pieces, frames))
    bounds = [round(index * frames / pieces) for index in range(pieces + 1)]
    return list(zip(bounds[:-1], bounds[1:]))


def piece_input(volts, rate, first, end, lead):
    """(times in s, volts, stop in s) of one piece's run.

    Record time r runs in the piece at r + release + (lead - first) frames, so the piece's own frame
    grid, which starts at its release, lands on the record's. Since a frame is a whole number of
    clocks, the clock's phase is the same in every piece."""
    offset_ns = RELEASE_NS + (lead - first) * FRAME_NS
    stop_ns = RELEASE_NS + (lead + end - first + CODE_DELAY_FRAMES) * FRAME_NS + TAIL_NS
    start = max(0, math.floor(-offset_ns * 1e-9 * rate) - 1)
    stop = min(volts.size, math.ceil((stop_ns - offset_ns) * 1e-9 * rate) + 2)
    index = np.arange(start, stop)
    return index / rate + offset_ns * 1e-9, volts[start:stop], stop_ns * 1e-9


def slots(times_ns, lead):
    """Record frame of each code of a piece, from the time at which it left the decoder."""
    frames, since_tick = np.divmod(np.asarray(times_ns) - RELEASE_NS, FRAME_NS)
    return frames.astype(int) - lead - CODE_DELAY_FRAMES - (since_tick < TIMEOUT_NS)


def place(frame, code, over, count):
    """Codes on their frames 0 to count - 1: (code, over), with -1 for a frame without a code.

    A window whose closing edge comes within the arithmetic's few clocks before a tick sends its
    code just after the tick, into the next frame, where the code of the short window that follows
    lands too. The earlier of two codes on one frame therefore moves back into the frame before,
    which must be free. The frames just outside the range take such codes too, and are dropped."""
    codes = np.full(count + 2, -1)
    flags = np.zeros(count + 2, dtype=int)
    for slot, value, flag in zip(np.asarray(frame) + 1, code, over):
        if slot < 0 or slot > count + 1:
            continue
        if codes[slot] >= 0:
            if slot == 0 or codes[slot - 1] >= 0:
                raise ConvertError(f"two codes on frame {slot - 1} with no free frame before it")
            codes[slot - 1], flags[slot - 1] = codes[slot], flags[slot]
        codes[slot], flags[slot] = value, flag
    return codes[1:-1], flags[1:-1]


def read_codes(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time_ns, value, flag = float(fields[0]), int(fields[1]), int(fields[2])
        except (ValueError, IndexError):
            raise ConvertError(f"{path}:{number}: unreadable code line: {line}") from None
        if len(fields) != 3 or not 0 <= value < CODE_SPAN or flag not in (0, 1):
            raise ConvertError(f"{path}:{number}: unreadable code line: {line}")
        rows.append((time_ns, value, flag))
    return np.array(rows, dtype=float).reshape(-1, 3)


def run_piece(executable, folder, volts, rate, first, end, lead, seed):
    """Codes and OVER flags of frames [first, end), from a run of its own."""
    folder.mkdir()
    times, values, stop = piece_input(volts, rate, first, end, lead)
    np.savetxt(folder / "input.txt", np.column_stack([times, values]), fmt="%.15g")
    (folder / "input.stim").write_text("waveform input.txt\n")
    command = [
        "vvp", "-n", str(executable), "+params=../model.params", "+stimulus=input.stim",
        f"+stop_s={stop:.15g}", f"+release_s={RELEASE_NS * 1e-9:.15g}", f"+seed={seed}",
        "+codes=codes.txt", "+edges=/dev/null",
    ]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        fatal = [line for line in output.splitlines() if "FATAL" in line or "cowrie_model" in line]
        raise ConvertError(f"model run of frames {first} to {end - 1} failed: "
                           + (fatal[0].strip() if fatal else f"exit {result.returncode}"))
    data = read_codes(folder / "codes.txt")
    code, over = place(slots(data[:, 0], lead), data[:, 1].astype(int), data[:, 2].astype(int), end - first)
    return code, over


def convert(volts, rate, parameters, work, jobs, pieces, lead, seed):
    """(code, over) of every frame of a record given in volts, with -1 where no code came."""
    frames = frame_count(volts.size, rate)
    shutil.copyfile(parameters, work / "model.params")
    executable = work / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ConvertError(f"iverilog failed: {compiled.stderr.strip()}")

    # Each piece keeps the codes of its own frames and drops those of its lead-in, and the pieces'
    # codes are joined in order. After the lead-in the decoder's three windows hold the record alone
    # and the integrator is back on its limit cycle. The cycle's phase never settles to the input,
    # because the loop shifted in time is still a solution, so no lead-in matches a long run's edges
    # and a piece's codes differ from a long run's as a change of seed moves them. Each piece draws
    # its noise from a seed of its own (seed plus the piece's index).
    ranges = plan(frames, pieces)
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run_piece, executable, work / f"piece{index}", volts, rate, first, end, lead,
                               seed + index)
                   for index, (first, end) in enumerate(ranges)]
        results = [future.result() for future in futures]
    return np.concatenate([code for code, _ in results]), np.concatenate([over for _, over in results])


def held(code):
    """Codes with each frame that has none holding the code before it (or after it, at the start)."""
    code = np.array(code)
    present = np.flatnonzero(code >= 0)
    if present.size == 0:
        raise ConvertError("the decoder gave no code")
    index = np.maximum.accumulate(np.where(code >= 0, np.arange(code.size), present[0]))
    return code[index]


def code_to_sample(code):
    """16-bit sample of a 13-bit offset-binary code: (code - 4096) * 8."""
    return ((np.asarray(code, dtype=np.int32) - ZERO_CODE) << SAMPLE_SHIFT).astype(np.int16)


def peak_dbfs(volts):
    peak = float(np.max(np.abs(volts))) / (FULL_SCALE_MV * 1e-3)
    return 20 * math.log10(peak) if peak > 0 else -math.inf


def draw(path, volts, rate, code, over, missing, title):
    os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frame_ms = FRAME_NS * 1e-6
    start_ms = np.arange(code.size) * frame_ms
    output_mv = duty_to_mv(code_to_duty(code))
    figure, axes = plt.subplots(figsize=(10, 4.5), layout="constrained")
    axes.plot(np.arange(volts.size) / rate * 1e3, volts * 1e3, color="tab:blue", linewidth=0.8,
              label="input")
    # each code stands for the mean input over its frame, so it is drawn across the frame
    axes.step(np.append(start_ms, start_ms[-1] + frame_ms), np.append(output_mv, output_mv[-1]), where="post",
              color="tab:orange", linewidth=1.0, label="output codes")
    for mask, marker, color, label in ((over == 1, "x", "tab:red", "OVER"), (missing, "o", "grey", "no code, held")):
        if mask.any():
            axes.plot(start_ms[mask] + frame_ms / 2, output_mv[mask], marker, color=color, fillstyle="none",
                      linestyle="none", label=label)
    for level in (-FULL_SCALE_MV, FULL_SCALE_MV):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.savefig(path, dpi=120)
    plt.close(figure)


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Convert a WAV record with the real-number model of the modulator and the decoder RTL. "
        "Full scale of the WAV (+-1.0 float, +-32768 16-bit) is +-300 mV differential. The output WAV holds "
        "one 16-bit sample a code at 8 kS/s, (code - 4096) * 8.",
    )
    parser.add_argument("record", help="WAV file")
    parser.add_argument("--params", help="parameter file that make model wrote")
    parser.add_argument("--gain", default="1",
                        help="factor (0.5) or dB (--gain=-6dB) applied to the record before its full scale (1)")
    parser.add_argument("--channel", type=int, help="channel of a WAV with more than one, counted from 1")
    parser.add_argument("--output", help="stem of the outputs (build/convert/NAME)")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"model runs side by side, at most the cores that nproc gives ({JOBS})")
    parser.add_argument("--pieces", type=int, help="pieces of the record (as many as jobs)")
    parser.add_argument("--lead-frames", type=int, default=LEAD_FRAMES,
                        help=f"frames that each piece runs before its first kept code ({LEAD_FRAMES})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the model's noise in the first piece ({SEED})")
    parser.add_argument("--check", action="store_true", help="check the record and the options, run nothing")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        gain = parse_gain(options.gain)
        rate, samples = read_record(options.record, options.channel)
        if options.jobs < 1 or (options.pieces is not None and options.pieces < 1):
            raise ConvertError("jobs and pieces must be at least 1")
        if options.lead_frames < 2:
            raise ConvertError("a piece needs at least 2 lead-in frames, for the decoder's first codes")
        parameters = Path(options.params) if options.params else None
        if parameters and not parameters.is_file():
            raise ConvertError(f"{parameters}: no such parameter file (make model CORNER=...)")
        if options.check:
            return
        if not parameters:
            raise ConvertError("no --params FILE (make model writes one)")

        jobs = min(options.jobs, len(os.sched_getaffinity(0)))
        stem = Path(options.output) if options.output else ROOT / "build" / "convert" / Path(options.record).stem
        if stem.suffix.lower() in (".wav", ".png"):
            stem = stem.with_suffix("")
        wav, png = stem.with_name(stem.name + ".wav"), stem.with_name(stem.name + ".png")
        if wav.resolve() == Path(options.record).resolve():
            raise ConvertError(f"{wav}: the output would replace the record, choose another OUTPUT")
        volts = samples * gain * FULL_SCALE_MV * 1e-3
        stem.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=stem.parent, prefix=f".{stem.name}.") as folder:
            work = Path(folder).resolve()
            code, over = convert(volts, rate, parameters, work, jobs, options.pieces or jobs,
                                 options.lead_frames, options.seed)
            count = int(np.count_nonzero(code >= 0))
            over_count = int(np.count_nonzero(over[code >= 0]))
            filled = held(code)
            peak = peak_dbfs(volts)

            # both outputs are written aside and moved in place together, so a failure leaves neither
            wavfile.write(work / "output.wav", SAMPLE_RATE, code_to_sample(filled))
            title = (f"{Path(options.record).name}, gain {gain:g}: {count} codes, {over_count} OVER, "
                     f"input peak {peak:.2f} dBFS\nreal-number model with the decoder RTL, parameters {parameters}")
            draw(work / "output.png", volts, rate, filled, over, code < 0, title)
            os.replace(work / "output.wav", wav)
            os.replace(work / "output.png", png)
    except ConvertError as error:
        sys.exit(f"convert: {error}")

    gaps = f", {code.size - count} frames without a code (held)" if code.size > count else ""
    print(f"{count} codes, {over_count} OVER codes{gaps}, input peak {peak:.2f} dBFS: {wav} {png}")


if __name__ == "__main__":
    main()
