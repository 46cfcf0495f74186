import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.segments import TROUBLE, SegmentError, compose, run
from cowrie_meas.dynamic import prime_cycles, sndr_db
from cowrie_meas.edges import crossings, duty_frequency
from cowrie_meas.wrdata import read_wrdata

BAND = (20.0, 4000.0)
TONE_FS = 10 ** (-1 / 20)
SAMPLE_RATE = 8000.0
SCORED_CODES = 1024
# a prime number of cycles in the record (127, 992.1875 Hz), so that no error that repeats within a
# few codes lands on the tone or its harmonics
TONE_CYCLES, TONE_HZ = prime_cycles(1000.0, SCORED_CODES, SAMPLE_RATE)
LEAD_CODES = 8
MODEL_SEED = 7
LEVELS = {"minus50": -0.5, "zero": 0.0, "plus50": 0.5}
SETTLE = 6e-6
MODEL_DC_STOP = 60e-6
MODEL_DC_SETTLE = 20e-6
# loop delay fitted until the model's period at zero input is within this of the transistors'
PERIOD_TOLERANCE = 1e-5
# the comparator's delay block runs, as fractions of the integrator's slope at zero input
DELAY_SLOPES = {"slow": 0.5, "fast": 1.9}
DELAY_ITERATIONS = 8
MODEL_SOURCES = ["model/cowrie_model.sv", "model/cowrie_model_bench.sv", "rtl/cowrie_decoder.sv"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)


class FitError(RuntimeError):
    pass


def figures(text, names, where):
    """The named "name = number" lines of a log; each must be there exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise FitError(f"{where}: {name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{where}: no {', '.join(missing)}")
    return found


def block_run(folder, deck, names, replacements=None, transient=False):
    """One block deck at this corner; transients go through the runner that reruns a stopped run."""
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, replacements, transient=transient)
    if transient:
        run([(folder, text)])
        log = folder / "segment.log"
    else:
        (folder / "deck.sp").write_text(text)
        log = folder / "deck.log"
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0 or any(word in log.read_text() for word in TROUBLE):
            raise FitError(f"{deck} failed; see {log}")
    return figures(log.read_text(), names, deck)


def fit(folder):
    """The model's parameters from the block runs at this corner."""
    network = block_run(
        folder / "network",
        "benches/model_network.sp",
        ["ri_ohm", "rf_low_ohm", "rf_high_ohm", "vref_v", "capacitance_f"],
    )
    amplifier = block_run(folder / "gbw", "benches/opamp_gbw.sp", ["gbw_mhz", "a0_db"])
    offset = block_run(folder / "offset", "benches/model_offset.sp", ["summing_offset_v"])
    noise = block_run(folder / "noise", "benches/noise.sp", ["vn_uvrms"])
    comparator = block_run(
        folder / "hysteresis",
        "benches/comparator_hysteresis.sp",
        ["hysteresis_mv", "hysteresis_centre_mv"],
        transient=True,
    )

    rf = 0.5 * (network["rf_low_ohm"] + network["rf_high_ohm"])
    hysteresis = comparator["hysteresis_mv"] * 1e-3
    centre = comparator["hysteresis_centre_mv"] * 1e-3

    # the comparator's switching points at the slowest and fastest slopes of the integrator's output
    # at +-50% of full scale and beyond, about half and twice its slope at zero input; the
    # comparator is faster at a steeper slope
    slope = network["vref_v"] / (rf * network["capacitance_f"])
    delays = {}
    for name, factor in DELAY_SLOPES.items():
        switching = block_run(
            folder / f"delay_{name}",
            "benches/model_delay.sp",
            ["switch_up_v", "switch_down_v", "dac_delay_rise_s", "dac_delay_fall_s"],
            {".param slope=1.2e6": f".param slope={slope * factor:.6g}"},
            transient=True,
        )
        delays[name] = (
            (switching["switch_up_v"] - (centre + hysteresis / 2)) / (slope * factor),
            ((centre - hysteresis / 2) - switching["switch_down_v"]) / (slope * factor),
            0.5 * (switching["dac_delay_rise_s"] + switching["dac_delay_fall_s"]),
        )
    (rise_low, fall_low, dac_low), (rise_high, fall_high, dac_high) = delays["slow"], delays["fast"]
    dac_delay = 0.5 * (dac_low + dac_high)
    if min(rise_low, fall_low, rise_high, fall_high) <= 0 or dac_delay <= 0:
        raise FitError(f"comparator delays {delays} from the delay runs")
    # at the slope of zero input, linear in the log of the slope as the model takes it
    position = np.log(1 / DELAY_SLOPES["slow"]) / np.log(DELAY_SLOPES["fast"] / DELAY_SLOPES["slow"])
    comparator_delay = 0.5 * (rise_low + fall_low + (rise_high + fall_high - rise_low - fall_low) * position)

    # the op-amp's offset appears across the input and the feedback resistors alike
    parameters = {
        "ri_ohm": network["ri_ohm"],
        "rf_low_ohm": network["rf_low_ohm"],
        "rf_high_ohm": network["rf_high_ohm"],
        "vref_v": network["vref_v"],
        "capacitance_f": network["capacitance_f"],
        "a0": 10 ** (amplifier["a0_db"] / 20),
        "gbw_hz": amplifier["gbw_mhz"] * 1e6,
        "hysteresis_v": hysteresis,
        "threshold_centre_v": centre,
        "delay_s": dac_delay,
        "offset_v": offset["summing_offset_v"] * (1 + network["ri_ohm"] / rf),
        "noise_density_v": noise["vn_uvrms"] * 1e-6 / np.sqrt(BAND[1] - BAND[0]),
        "comparator_slope_low_v_per_s": slope * DELAY_SLOPES["slow"],
        "comparator_slope_high_v_per_s": slope * DELAY_SLOPES["fast"],
        "comparator_rise_low_s": rise_low,
        "comparator_rise_high_s": rise_high,
        "comparator_fall_low_s": fall_low,
        "comparator_fall_high_s": fall_high,
    }
    return parameters, comparator_delay, dac_delay


def loop_delay(parameters, comparator_delay):
    """The whole loop delay at zero input: the comparator's, the rest and the op-amp's 1/(2 pi GBW)."""
    return comparator_delay + parameters["delay_s"] + 1 / (2 * np.pi * parameters["gbw_hz"])


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def transistor_decks(folder, levels):
    """The whole modulator at each level, extracted core where drawn, as (folder, deck) pairs."""
    return [
        (folder / f"transistor_{name}", compose("benches/model_duty.sp", {".param level=0\n": f".param level={level}\n"}))
        for name, level in levels.items()
    ]


def transistor_duty(segment):
    """Duty cycle and frequency of a transistor run of model_duty.sp."""
    time, (mod,) = read_wrdata(segment / "model_duty.txt")
    rising, falling = crossings(time, mod, float(os.environ["SIGNOFF_VDD"]) / 2)
    return duty_frequency(rising, falling, start=SETTLE, min_periods=8)


def transistor_duties(folder):
    decks = transistor_decks(folder, LEVELS)
    reruns = run(decks)
    return {name: transistor_duty(segment) for name, (segment, _) in zip(LEVELS, decks)}, reruns


def compile_model(folder):
    executable = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), *MODEL_SOURCES], check=True)
    return executable


def start_model(folder, name, params, stimulus, stop, seed=MODEL_SEED, release=None):
    """One run of the model with the decoder in `folder`, started and not waited for; its codes go to
    codes_NAME.txt and its edges to edges_NAME.txt."""
    command = [
        "vvp", "-n", "model.vvp", f"+params={params}", f"+stimulus={stimulus}", f"+stop_s={stop:g}",
        f"+seed={seed}", f"+codes=codes_{name}.txt", f"+edges=edges_{name}.txt",
    ]
    if release is not None:
        command.append(f"+release_s={release:g}")
    log = open(folder / f"model_{name}.log", "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_model(folder, name, process):
    if process.wait() != 0 or "FATAL" in (folder / f"model_{name}.log").read_text():
        raise FitError(f"the model's {name} run failed; see model_{name}.log")


def model_dc(folder, name, params, level):
    """Duty cycle and frequency of the model at a DC level, without its noise."""
    (folder / f"dc_{name}.stim").write_text(f"level 0 {level}\n")
    finish_model(folder, name, start_model(folder, name, params, f"dc_{name}.stim", MODEL_DC_STOP))
    rising, falling = model_edges(folder / f"edges_{name}.txt")
    return duty_frequency(rising, falling, start=MODEL_DC_SETTLE, min_periods=20)


def fit_loop_delay(folder, parameters, frequency):
    """The rest of the loop delay (delay_s, beside the comparator's) that gives the model the
    transistors' period at zero input, by the secant method from the DAC's delay. Each nanosecond of
    delay adds about 4 ns to the period."""
    quiet = dict(parameters, noise_density_v=0.0)
    target = 1 / frequency

    def period(delay):
        write_parameters(folder / "delay_fit.params", dict(quiet, delay_s=delay))
        return 1 / model_dc(folder, "delay_fit", "delay_fit.params", 0.0)[1]

    delays = [parameters["delay_s"]]
    errors = [period(delays[0]) - target]
    delays.append(delays[0] - errors[0] / 4)
    for _ in range(DELAY_ITERATIONS):
        errors.append(period(delays[-1]) - target)
        if abs(errors[-1]) < PERIOD_TOLERANCE * target:
            if delays[-1] < 0:
                raise FitError(f"a negative loop delay of {delays[-1]:.4g} s fits the period")
            return dict(parameters, delay_s=delays[-1])
        slope = (errors[-1] - errors[-2]) / (delays[-1] - delays[-2])
        delays.append(delays[-1] - errors[-1] / slope)
    raise FitError(f"the loop delay did not fit the period of {target:.6g} s in {DELAY_ITERATIONS} steps")


def model_edges(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise FitError(f"{path}: {data.shape[0]} edges")
    time = data[:, 0] * 1e-9
    level = data[:, 1]
    return time[level == 1], time[level == 0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks, comparator_delay, dac_delay = fit(folder)
    compile_model(folder)
    transistors, reruns = transistor_duties(folder)

    # the block runs miss part of the loop delay, so its rest is fitted from the period at zero input
    parameters = fit_loop_delay(folder, blocks, transistors["zero"][1])
    write_parameters(folder / "model.params", parameters)
    write_parameters(folder / "model_noiseless.params", dict(parameters, noise_density_v=0.0))

    (folder / "tone.stim").write_text(f"level 0 0\ntone {TONE_FS:.9f} {TONE_HZ:.9g} 0\n")
    tone = start_model(folder, "tone", "model.params", "tone.stim", (LEAD_CODES + SCORED_CODES + 3) / SAMPLE_RATE)
    levels = {name: model_dc(folder, name, "model_noiseless.params", level) for name, level in LEVELS.items()}
    finish_model(folder, "tone", tone)

    # duty and frequency against the transistors; the zero-input period is fitted, so it is not compared
    print(f"reruns = {reruns}")
    for name in LEVELS:
        (duty, frequency), (transistor_duty, transistor_frequency) = levels[name], transistors[name]
        print(f"model_duty_{name} = {duty:.6f}")
        print(f"transistor_duty_{name} = {transistor_duty:.6f}")
        print(f"duty_error_{name}_pct = {abs(duty - transistor_duty) * 200:.4f}")
        if name == "zero":
            print(f"model_freq_mhz = {frequency / 1e6:.4f}")
            print(f"transistor_freq_mhz = {transistor_frequency / 1e6:.4f}")
        else:
            print(f"model_freq_{name}_mhz = {frequency / 1e6:.4f}")
            print(f"transistor_freq_{name}_mhz = {transistor_frequency / 1e6:.4f}")
            print(f"freq_error_{name}_pct = {abs(frequency / transistor_frequency - 1) * 100:.3f}")

    # tone through the decoder
    codes = np.loadtxt(folder / "codes_tone.txt", ndmin=2)
    if codes.shape[0] < LEAD_CODES + SCORED_CODES:
        raise FitError(f"{codes.shape[0]} codes from the tone run, need {LEAD_CODES + SCORED_CODES}")
    scored = codes[LEAD_CODES : LEAD_CODES + SCORED_CODES]
    if np.any(scored[:, 2] != 0):
        raise FitError("OVER asserted in a scored code of the tone run")
    print(f"spectrum: {SCORED_CODES} codes after {LEAD_CODES}, seed {MODEL_SEED}, Blackman-Harris window, "
          f"signal bins +-5 around the tone, noise and distortion from {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    print(f"tone_hz = {TONE_HZ:.4f}")
    print(f"scored_codes = {SCORED_CODES}")
    print(f"sndr_db = {sndr_db(scored[:, 1], SAMPLE_RATE, TONE_HZ, band=BAND):.2f}")

    # the fit, in the units of the datasheet
    print(f"fit_ri_kohm = {parameters['ri_ohm'] / 1e3:.3f}")
    print(f"fit_rf_low_kohm = {parameters['rf_low_ohm'] / 1e3:.3f}")
    print(f"fit_rf_high_kohm = {parameters['rf_high_ohm'] / 1e3:.3f}")
    print(f"fit_capacitance_pf = {parameters['capacitance_f'] * 1e12:.4f}")
    print(f"fit_a0_db = {20 * np.log10(parameters['a0']):.2f}")
    print(f"fit_gbw_mhz = {parameters['gbw_hz'] / 1e6:.2f}")
    print(f"fit_hysteresis_mv = {parameters['hysteresis_v'] * 1e3:.2f}")
    print(f"fit_comparator_delay_ns = {comparator_delay * 1e9:.3f}")
    print(f"fit_dac_delay_ns = {dac_delay * 1e9:.3f}")
    for name, end in (("slow", "low"), ("fast", "high")):
        mean = 0.5 * (parameters[f"comparator_rise_{end}_s"] + parameters[f"comparator_fall_{end}_s"])
        print(f"fit_comparator_delay_{name}_ns = {mean * 1e9:.3f}")
    print(f"fit_loop_delay_ns = {loop_delay(parameters, comparator_delay) * 1e9:.3f}")
    print(f"fit_offset_uv = {parameters['offset_v'] * 1e6:.3g}")
    print(f"fit_noise_nv = {parameters['noise_density_v'] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, SegmentError, OSError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"model: {error}")
