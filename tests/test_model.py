import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.model import FitError, compile_model, figures, fit_loop_delay
from cowrie_meas.edges import duty_frequency

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/cowrie_model.sv", ROOT / "model/cowrie_model_bench.sv", ROOT / "rtl/cowrie_decoder.sv"]

# an integrator of 200 kOhm and 1 pF with a gain high enough that its leak is negligible
IDEAL = {
    "ri_ohm": 200e3,
    "rf_low_ohm": 200e3,
    "rf_high_ohm": 200e3,
    "vref_v": 0.3,
    "capacitance_f": 1e-12,
    "a0": 1e9,
    "gbw_hz": 1e15,
    "hysteresis_v": 0.2,
    "threshold_centre_v": 0.0,
    "delay_s": 20e-9,
    "offset_v": 0.0,
    "noise_density_v": 0.0,
}


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def simulate(executable, folder, parameters, stimulus, stop=40e-6):
    (folder / "model.params").write_text("".join(f"{name} {value:g}\n" for name, value in parameters.items()))
    (folder / "model.stim").write_text(stimulus)
    result = subprocess.run(
        ["vvp", "-n", str(executable), "+params=model.params", "+stimulus=model.stim", f"+stop_s={stop:g}"],
        cwd=folder, capture_output=True, text=True,
    )
    edges = np.loadtxt(folder / "model_edges.txt", ndmin=2) if result.returncode == 0 else None
    return result, edges


def duty_and_frequency(edges):
    time, level = edges[:, 0] * 1e-9, edges[:, 1]
    return duty_frequency(time[level == 1], time[level == 0], start=5e-6, min_periods=10)


def test_zero_input_period(executable, tmp_path):
    # each half period is h / S to cross the hysteresis plus two loop delays, S = vref / (rf C)
    _, edges = simulate(executable, tmp_path, IDEAL, "level 0 0\n")
    duty, frequency = duty_and_frequency(edges)
    slope = 0.3 / (200e3 * 1e-12)
    period = 2 * 0.2 / slope + 4 * 20e-9 + 4 / (2 * np.pi * 1e15)
    assert duty == pytest.approx(0.5, abs=1e-6)
    assert frequency == pytest.approx(1 / period, rel=1e-5)


@pytest.mark.parametrize("level", [0.5, -0.3])
def test_duty_follows_input(executable, tmp_path, level):
    _, edges = simulate(executable, tmp_path, IDEAL, f"level 0 {level}\n")
    duty, _ = duty_and_frequency(edges)
    assert duty == pytest.approx((1 + level) / 2, abs=1e-5)


def test_input_path_sets_full_scale(executable, tmp_path):
    # a 1% longer input path shrinks the input current and so the duty's swing by 1%
    _, edges = simulate(executable, tmp_path, dict(IDEAL, ri_ohm=202e3), "level 0 0.5\n")
    duty, _ = duty_and_frequency(edges)
    assert duty == pytest.approx(0.5 + 0.25 / 1.01, abs=1e-5)


def test_missing_parameter_fails(executable, tmp_path):
    parameters = dict(IDEAL)
    del parameters["capacitance_f"]
    result, _ = simulate(executable, tmp_path, parameters, "level 0 0\n")
    assert result.returncode != 0 or "FATAL" in result.stdout


def test_unknown_stimulus_fails(executable, tmp_path):
    result, _ = simulate(executable, tmp_path, IDEAL, "ramp 0 1\n")
    assert result.returncode != 0 or "FATAL" in result.stdout


def test_figures_reads_each_name_once():
    text = "ri_ohm = 2.01e+05\nnoise line\ncapacitance_f = 1.24877E-12\n"
    assert figures(text, ["ri_ohm", "capacitance_f"], "deck") == {"ri_ohm": 201000.0, "capacitance_f": 1.24877e-12}


def test_figures_missing_or_twice_fails():
    with pytest.raises(FitError):
        figures("ri_ohm = 1\n", ["ri_ohm", "capacitance_f"], "deck")
    with pytest.raises(FitError):
        figures("ri_ohm = 1\nri_ohm = 2\n", ["ri_ohm"], "deck")
    with pytest.raises(FitError):
        figures("ri_ohm = $&ri\n", ["ri_ohm"], "deck")


def write_waveform(folder, time, value, name="input.txt"):
    np.savetxt(folder / name, np.column_stack([time, value]), fmt="%.12e")
    return name


def test_waveform_level_sets_duty(executable, tmp_path):
    # a constant waveform of 90 mV is 30% of full scale
    name = write_waveform(tmp_path, [0.0, 1e-3], [0.09, 0.09])
    _, edges = simulate(executable, tmp_path, IDEAL, f"level 0 0\nwaveform {name}\n")
    duty, _ = duty_and_frequency(edges)
    assert duty == pytest.approx(0.65, abs=1e-5)


def test_waveform_holds_its_ends(executable, tmp_path):
    # -60 mV held before the first point at 20 us, and +120 mV after the last at 21 us
    name = write_waveform(tmp_path, [20e-6, 21e-6], [-0.06, 0.12])
    _, edges = simulate(executable, tmp_path, IDEAL, f"waveform {name}\n", stop=60e-6)
    time, level = edges[:, 0] * 1e-9, edges[:, 1]
    rising, falling = time[level == 1], time[level == 0]
    before = duty_frequency(rising[rising < 19e-6], falling[falling < 19e-6], start=5e-6, min_periods=5)[0]
    after = duty_frequency(rising, falling, start=30e-6, min_periods=10)[0]
    assert before == pytest.approx(0.4, abs=1e-5)
    assert after == pytest.approx(0.7, abs=1e-5)


def test_waveform_matches_the_tone(executable, tmp_path):
    # a sampled tone, linear between 5 ns points, against the closed-form tone; the edges differ by
    # 0.2 ps here and by 3 ps with 20 ns points, as the interpolation error goes with the step squared
    time = np.arange(0, 80e-6, 5e-9)
    name = write_waveform(tmp_path, time, 0.3 * 0.8 * np.sin(2 * np.pi * 5e3 * time + np.radians(30)))
    _, sampled = simulate(executable, tmp_path, IDEAL, f"waveform {name}\n", stop=70e-6)
    _, closed = simulate(executable, tmp_path, IDEAL, "tone 0.8 5000 30\n", stop=70e-6)
    assert sampled.shape == closed.shape
    assert np.max(np.abs(sampled[:, 0] - closed[:, 0])) < 1e-3


def test_waveform_adds_to_the_tone_and_level(executable, tmp_path):
    # the waveform carries the negative of the level and the tone, which leaves zero input
    time = np.arange(0, 60e-6, 50e-9)
    name = write_waveform(tmp_path, time, -0.3 * (0.2 + 0.5 * np.sin(2 * np.pi * 8e3 * time)))
    _, edges = simulate(executable, tmp_path, IDEAL, f"level 0 0.2\ntone 0.5 8000 0\nwaveform {name}\n", stop=50e-6)
    duty, _ = duty_and_frequency(edges)
    assert duty == pytest.approx(0.5, abs=1e-4)


def test_waveform_ramp_duty_follows_the_mean(executable, tmp_path):
    # each period's duty is the mean of a slow ramp over that period
    name = write_waveform(tmp_path, [0.0, 100e-6], [-0.15, 0.15])
    _, edges = simulate(executable, tmp_path, IDEAL, f"waveform {name}\n", stop=90e-6)
    time, level = edges[:, 0] * 1e-9, edges[:, 1]
    rising, falling = time[level == 1], time[level == 0]
    rising = rising[rising > 10e-6]
    for start, end in zip(rising[:-1], rising[1:]):
        high = falling[(falling > start) & (falling < end)]
        assert high.size == 1
        mean = -0.15 + 0.3 * (start + end) / 2 / 100e-6
        # the loop delay and the hysteresis hold about one period of the ramp's slope
        assert (high[0] - start) / (end - start) == pytest.approx((1 + mean / 0.3) / 2, abs=5e-3)


@pytest.mark.parametrize(
    "content, message",
    [
        ("0 0.1\n1e-6 0.2\n1e-6 0.3\n", "do not increase"),
        ("0 0.1\n2e-6\n", "needs a time and a value"),
        ("# nothing\n", "no points"),
    ],
)
def test_garbled_waveform_fails(executable, tmp_path, content, message):
    (tmp_path / "input.txt").write_text(content)
    result, _ = simulate(executable, tmp_path, IDEAL, "waveform input.txt\n")
    assert result.returncode != 0 or "FATAL" in result.stdout
    assert message in result.stdout + result.stderr


def test_missing_waveform_fails(executable, tmp_path):
    result, _ = simulate(executable, tmp_path, IDEAL, "waveform absent.txt\n")
    assert result.returncode != 0 or "FATAL" in result.stdout
    assert "cannot open waveform" in result.stdout + result.stderr


SLOPED = dict(
    IDEAL,
    delay_s=0.0,
    comparator_slope_low_v_per_s=1e6,
    comparator_slope_high_v_per_s=2e6,
    comparator_rise_low_s=30e-9,
    comparator_rise_high_s=20e-9,
    comparator_fall_low_s=28e-9,
    comparator_fall_high_s=18e-9,
)


def sloped_delay(slope, low, high):
    position = np.clip(np.log(slope / 1e6) / np.log(2.0), 0.0, 1.0)
    return low + (high - low) * position


@pytest.mark.parametrize("level", [0.2, -0.5, 0.0])
def test_comparator_delay_follows_the_slope(executable, tmp_path, level):
    # x rises at S (1 + level) and falls at S (1 - level); each half period crosses the hysteresis
    # and the overshoot of the other edge, then runs on for its own delay
    _, edges = simulate(executable, tmp_path, SLOPED, f"level 0 {level}\n", stop=60e-6)
    slope = 0.3 / (200e3 * 1e-12)
    up, down = slope * (1 + level), slope * (1 - level)
    rise = sloped_delay(up, 30e-9, 20e-9)
    fall = sloped_delay(down, 28e-9, 18e-9)
    period = 0.2 / up + 0.2 / down + fall * (1 + down / up) + rise * (1 + up / down) + 4 / (2 * np.pi * 1e15)
    duty, frequency = duty_and_frequency(edges)
    assert frequency == pytest.approx(1 / period, rel=1e-6)
    assert duty == pytest.approx((1 + level) / 2, abs=1e-6)


def test_comparator_delay_needs_both_slopes(executable, tmp_path):
    parameters = dict(SLOPED)
    del parameters["comparator_slope_high_v_per_s"]
    result, _ = simulate(executable, tmp_path, parameters, "level 0 0\n")
    assert result.returncode != 0 or "FATAL" in result.stdout
    assert "two slopes" in result.stdout + result.stderr


def test_fit_loop_delay_finds_the_period(tmp_path, monkeypatch):
    # the period of an ideal modulator with 20 ns of loop delay, fitted from a start at 5 ns
    monkeypatch.chdir(ROOT)
    compile_model(tmp_path)
    slope = 0.3 / (200e3 * 1e-12)
    period = 2 * 0.2 / slope + 4 * (20e-9 + 1 / (2 * np.pi * 1e15))
    fitted = fit_loop_delay(tmp_path, dict(IDEAL, delay_s=5e-9), 1 / period)
    assert fitted["delay_s"] == pytest.approx(20e-9, rel=1e-3)
    assert fitted["noise_density_v"] == IDEAL["noise_density_v"]
