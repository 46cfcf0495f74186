import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.io import wavfile
from scipy.optimize import minimize_scalar

from cowrie_meas.dynamic import sine_fit
from tools.convert import (
    ConvertError,
    code_to_sample,
    full_scale,
    held,
    main,
    parse_gain,
    piece_input,
    place,
    plan,
    slots,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "convert"
PARAMS = ROOT / "tests" / "cases" / "decoder_tb_model.params"
FRAME = 125e-6
LINE = re.compile(
    r"^(\d+) codes, (\d+) OVER codes(?:, (\d+) frames without a code \(held\))?, input peak (\S+) dBFS: (\S+) (\S+)$"
)

# every conversion of the file, two at a time on one job each, longest first
CONVERSIONS = {
    "joined": ["tone.wav", "--pieces", "2"],
    "tone": ["tone.wav"],
    "reseeded": ["tone.wav", "--seed", "8"],
    "float": ["tone_float.wav"],
    "over": ["over.wav"],
    "first": ["stereo.wav", "--channel", "1"],
    "second": ["stereo.wav", "--channel", "2"],
    "doubled": ["stereo.wav", "--channel", "2", "--gain=6.0206dB"],
}


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "convert.py"), *map(str, arguments)],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("convert")

    def convert(name):
        record, *options = CONVERSIONS[name]
        stem = folder / name
        result = run_tool(CASES / record, "--params", PARAMS, "--output", stem, "--jobs", 1, *options)
        return name, (result, stem)

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(convert, CONVERSIONS))


def summary(result):
    assert result.returncode == 0, result.stderr
    match = LINE.match(result.stdout.strip())
    assert match, result.stdout
    codes, over, held_frames, peak = match.group(1, 2, 3, 4)
    return int(codes), int(over), int(held_frames or 0), float(peak)


def codes_of(stem):
    rate, samples = wavfile.read(stem.with_name(stem.name + ".wav"))
    assert rate == 8000 and samples.dtype == np.int16 and samples.ndim == 1
    assert np.all(samples % 8 == 0)
    return samples.astype(int) // 8 + 4096


def to_mv(codes):
    return (np.asarray(codes) - 4096) / 4096 * 300.0


def test_tone_codes_follow_the_tone(runs):
    result, stem = runs["tone"]
    assert summary(result) == (32, 0, 0, -6.02)
    assert stem.with_name("tone.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # the last frame runs past the last sample, which the model holds, so it is left out
    codes = codes_of(stem)[:-1]
    centre = (np.arange(codes.size) + 0.5) * FRAME
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    guess = np.argmax(spectrum) * 8000 / codes.size
    search = minimize_scalar(lambda frequency: np.sum(sine_fit(centre, codes, frequency).residual ** 2),
                             bounds=(guess - 100, guess + 100), method="bounded")
    fit = sine_fit(centre, to_mv(codes), search.x)

    # 150 mV at 1 kHz, averaged over each 125 us frame; sin(x + 30 deg) is cos(x - 60 deg)
    assert search.x == pytest.approx(1000.0, abs=1.0)
    assert fit.amplitude == pytest.approx(150.0 * np.sinc(1000.0 * FRAME), rel=0.01)
    assert np.degrees(fit.phase) == pytest.approx(-60.0, abs=1.0)
    assert fit.offset == pytest.approx(0.0, abs=0.5)


def test_joined_pieces_match_one_run(runs):
    assert summary(runs["joined"][0])[:3] == (32, 0, 0)
    one, joined, reseeded = (codes_of(runs[name][1]) for name in ("tone", "joined", "reseeded"))

    # the first piece has the long run's seed and start, so its frames agree exactly
    assert np.array_equal(joined[:16], one[:16])

    # The second piece, with a seed of its own, may differ from the long run as much as the long run
    # with another seed does. A join one frame off would move these codes by up to 1600 codes.
    difference = joined[16:] - one[16:]
    noise = np.sqrt(np.mean((reseeded - one) ** 2))
    assert noise > 1.0
    assert np.sqrt(np.mean(difference**2)) <= 1.5 * noise
    assert np.max(np.abs(difference)) <= 4 * noise


def test_beyond_full_scale_gives_over_codes(runs):
    result, stem = runs["over"]
    count, over, held_frames, peak = summary(result)
    assert peak == pytest.approx(20 * np.log10(1.25), abs=0.01)
    assert count + held_frames == 32 and over >= 8
    codes = codes_of(stem)
    assert codes.min() == 0 and codes.max() == 8191
    assert stem.with_name("over.png").is_file()

    # frames that stay inside full scale read their mean, 1.25 sin(2 pi 500 t) over the frame
    omega = 2 * np.pi * 500
    edges = np.arange(33) * FRAME
    mean = 1.25 * (np.cos(omega * edges[:-1]) - np.cos(omega * edges[1:])) / (omega * FRAME)
    inside = np.array([0, 1, 7, 8, 9, 15])
    assert np.all(np.abs(1.25 * np.sin(omega * (edges[inside, None] + np.linspace(0, FRAME, 50)))) < 1.0)
    assert codes[inside] == pytest.approx(4096 + 4096 * mean[inside], abs=25)


@pytest.mark.parametrize(
    "record, options, message",
    [
        ("not_a_wav.wav", [], "not a readable WAV"),
        ("empty.wav", [], "no samples"),
        ("stereo.wav", [], "2 channels, choose one with CHANNEL"),
        ("stereo.wav", ["--channel", "3"], "channel 3 of 2"),
        ("tone.wav", ["--gain", "loud"], "neither a factor nor a number of dB"),
        ("absent.wav", [], "no such file"),
    ],
)
def test_bad_record_stops_and_writes_nothing(tmp_path, record, options, message):
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / record), "--params", str(PARAMS), "--output", str(tmp_path / "out" / "record"), *options])
    assert message in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_bad_record_stops_the_command_line(tmp_path):
    result = run_tool(CASES / "empty.wav", "--params", PARAMS, "--output", tmp_path / "out" / "record")
    assert result.returncode != 0 and "no samples" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_parameters_stop(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "tone.wav"), "--params", str(tmp_path / "absent.params"),
              "--output", str(tmp_path / "out" / "x")])
    assert "no such parameter file" in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_channel_picks_its_samples(runs):
    # +40% of full scale on the first channel and -20% on the second
    first, second = (codes_of(runs[name][1]) for name in ("first", "second"))
    assert summary(runs["first"][0])[3] == pytest.approx(20 * np.log10(0.4), abs=0.01)
    assert first.mean() == pytest.approx(4096 + 0.4 * 4096, abs=20)
    assert second.mean() == pytest.approx(4096 - 0.2 * 4096, abs=20)


def test_gain_scales_the_input(runs):
    # 6.0206 dB doubles the second channel's -20%, and the peak is given after the gain
    doubled = codes_of(runs["doubled"][1])
    assert summary(runs["doubled"][0])[3] == pytest.approx(20 * np.log10(0.4), abs=0.01)
    assert doubled.mean() == pytest.approx(4096 - 0.4 * 4096, abs=20)


def test_float_and_pcm_records_give_the_same_codes(runs):
    assert summary(runs["float"][0]) == summary(runs["tone"][0])
    assert np.array_equal(codes_of(runs["float"][1]), codes_of(runs["tone"][1]))


def test_gain_forms():
    assert parse_gain("0.5") == 0.5
    assert parse_gain("-2") == -2.0
    assert parse_gain("2e0") == 2.0
    assert parse_gain("-6dB") == pytest.approx(0.50119, rel=1e-4)
    assert parse_gain("+20 db") == pytest.approx(10.0)
    for text in ("loud", "6 dBm", "", "inf", "1e999"):
        with pytest.raises(ConvertError):
            parse_gain(text)


def test_full_scale_of_each_type():
    assert full_scale(np.array([0, 128, 255], dtype=np.uint8)) == pytest.approx([-1.0, 0.0, 127 / 128])
    assert full_scale(np.array([-32768, 16384], dtype=np.int16)) == pytest.approx([-1.0, 0.5])
    # 24-bit PCM comes left-justified in 32 bits
    assert full_scale(np.array([-(2**31), 2**30], dtype=np.int32)) == pytest.approx([-1.0, 0.5])
    assert full_scale(np.array([1.25, -0.5], dtype=np.float32)) == pytest.approx([1.25, -0.5])
    with pytest.raises(ConvertError):
        full_scale(np.array([1j]))


def test_code_to_sample():
    assert code_to_sample([0, 4095, 4096, 4097, 8191]).tolist() == [-32768, -8, 0, 8, 32760]


def test_slots_of_a_piece():
    # with 4 lead-in frames, frame 0's code leaves just after the tick 6 frames past the release at 1 us
    tick = 1000 + 6 * 125_000
    times = [tick + 300, tick + 125_000 + 25.391, tick + 125_000 + 90, tick - 125_000 + 300]
    assert slots(times, 4).tolist() == [0, 0, 1, -1]


def test_place_moves_a_late_code_back():
    code, over = place([0, 2, 2, 3], [10, 11, 12, 13], [0, 1, 0, 0], 4)
    assert code.tolist() == [10, 11, 12, 13] and over.tolist() == [0, 1, 0, 0]
    code, _ = place([-1, 0, 2, 4], [9, 10, 12, 14], [0, 0, 0, 0], 4)
    assert code.tolist() == [10, -1, 12, -1]
    code, _ = place([0, 0, 1], [9, 10, 11], [0, 0, 0], 2)
    assert code.tolist() == [10, 11]
    with pytest.raises(ConvertError):
        place([0, 1, 1, 1], [10, 11, 12, 13], [0, 0, 0, 0], 4)


def test_held_fills_frames_without_a_code():
    assert held([-1, 5, -1, -1, 7]).tolist() == [5, 5, 5, 5, 7]
    with pytest.raises(ConvertError):
        held([-1, -1])


def test_plan():
    assert plan(10, 3) == [(0, 3), (3, 7), (7, 10)]
    assert plan(2, 4) == [(0, 1), (1, 2)]
    assert plan(5, 1) == [(0, 5)]


def test_piece_lands_on_the_record_grid():
    # sample k of an 8 kS/s record starts frame k; frame 24 runs 4 lead-in frames after the release
    volts = np.arange(100.0)
    times, values, stop = piece_input(volts, 8000, 24, 48, 4)
    assert times[values == 24.0][0] == pytest.approx(1e-6 + 4 * FRAME, abs=1e-15)
    assert times[0] <= 0.0 and times[-1] >= stop
    assert stop == pytest.approx(1e-6 + (4 + 24 + 2.5) * FRAME)
    times, values, _ = piece_input(volts, 8000, 0, 24, 4)
    assert values[0] == 0.0 and times[0] == pytest.approx(1e-6 + 4 * FRAME)


def test_help():
    result = run_tool("--help")
    assert result.returncode == 0 and "--gain" in result.stdout and "--channel" in result.stdout
