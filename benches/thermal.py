"""The circuit's own thermal noise for the channel and tone runs.

ngspice's devices are silent in a transient run, so a noiseless run of the channel can meet a
modulator period that is a whole number of clocks and keep every edge at the same sampling phase
for a whole window, where a chip's own noise moves the edges from period to period. These runs
therefore carry an input-referred noise source
sized by a .noise run of the same circuit at the same corner: the noise bench's deck (integrator
with the comparator as its load, loop opened) is run from 1 kHz to 10 MHz, and the lowest
input-referred density in that band, the white floor of the resistors and the op-amp, is taken.
Flicker noise below the floor and the rise above it (the op-amp's noise gain) are left out, as is
the comparator's noise, so the source holds less noise than the circuit has.

The source is a piecewise-linear voltage in series with the differential input, one Gaussian
sample every STEP from a fixed seed. Its samples have a standard deviation of
floor / sqrt(2 STEP), so that the integral of the source over any interval much longer than STEP
has the variance of white noise of that one-sided density (S T / 2).
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from benches.segments import TROUBLE, SegmentError, compose

NOISE_DECK = "benches/noise.sp"
ANALYSIS = "noise v(outp,outn) vinput dec 50 20 4k\n"
REPORT = 'let vn = inoise_total*1e6\necho "vn_uvrms = $&vn"\n'
BAND = (1e3, 10e6)
STEP = 20e-9
SEED = 1
PLACEHOLDER = "vnoise nz 0 0\n"


def white_floor(folder):
    """Lowest input-referred noise density (V/sqrt(Hz)) over BAND, from the noise bench's deck at
    this corner, run in `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = compose(
        NOISE_DECK,
        {
            ANALYSIS: f"noise v(outp,outn) vinput dec 20 {BAND[0]:g} {BAND[1]:g}\n",
            REPORT: "setplot noise1\nwrdata floor.txt inoise_spectrum\n",
        },
        transient=False,
    )
    (folder / "floor.sp").write_text(deck)
    with open(folder / "floor.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "floor.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "floor.log").read_text()
    if result.returncode != 0 or any(word in text for word in TROUBLE):
        raise SegmentError(f"the noise floor run failed; see {folder / 'floor.log'}")
    try:
        data = np.loadtxt(folder / "floor.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SegmentError(f"no noise spectrum from the floor run: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 20:
        raise SegmentError(f"noise spectrum of shape {data.shape} from the floor run")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] > BAND[0] * 1.01 or frequency[-1] < BAND[1] * 0.99 or not np.all(density > 0):
        raise SegmentError("the floor run's spectrum does not span its band with positive densities")
    return float(density.min())


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def length(deck):
    """The stop time of the one tran line in `deck`, in s."""
    lines = re.findall(r"^tran \S+ (\d+(?:\.\d+)?)([fpnum]?)\b", Path(deck).read_text(), re.M)
    if len(lines) != 1:
        raise SegmentError(f"{deck}: {len(lines)} tran lines with a readable stop time, expected one")
    number, suffix = lines[0]
    return float(number) * SCALE.get(suffix, 1.0)


def samples(density, length, index):
    """Times (s) and values (V) of white noise of `density` (V/sqrt(Hz), one-sided) over `length`
    seconds, one sample every STEP, from the seed (SEED, index)."""
    rng = np.random.default_rng([SEED, index])
    count = int(np.ceil(length / STEP)) + 1
    return np.arange(count) * STEP, rng.normal(0.0, density / np.sqrt(2 * STEP), count)


def source(density, length, index):
    """The placeholder's replacement: a PWL source holding samples(density, length, index)."""
    times, values = samples(density, length, index)
    pairs = [f"{time * 1e9:.0f}n {value:.4e}" for time, value in zip(times, values)]
    lines = [" ".join(pairs[start : start + 8]) for start in range(0, len(pairs), 8)]
    return "vnoise nz 0 pwl(\n+ " + "\n+ ".join(lines) + " )\n"
