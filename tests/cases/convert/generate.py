"""Writes the WAV records of tests/test_convert.py beside this script:
python3 tests/cases/convert/generate.py"""
from pathlib import Path

import numpy as np
from scipy.io import wavfile

HERE = Path(__file__).resolve().parent


def tone(rate, duration, frequency, amplitude, phase_deg):
    time = np.arange(round(rate * duration)) / rate
    return amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


def main():
    # 1 kHz at -6.02 dBFS, 30 degrees at the first sample, as 16-bit PCM and as float holding the same values
    pcm = np.round(tone(48000, 4e-3, 1000.0, 0.5, 30.0) * 32768).astype(np.int16)
    wavfile.write(HERE / "tone.wav", 48000, pcm)
    wavfile.write(HERE / "tone_float.wav", 48000, (pcm / 32768).astype(np.float32))

    # 500 Hz at 1.25 of full scale, beyond it for 41% of the time
    wavfile.write(HERE / "over.wav", 16000, tone(16000, 4e-3, 500.0, 1.25, 0.0).astype(np.float32))

    # +40% of full scale on the first channel, -20% on the second
    samples = round(16000 * 2e-3)
    stereo = np.column_stack([np.full(samples, 13107), np.full(samples, -6554)]).astype(np.int16)
    wavfile.write(HERE / "stereo.wav", 16000, stereo)

    wavfile.write(HERE / "empty.wav", 8000, np.zeros(0, dtype=np.int16))
    (HERE / "not_a_wav.wav").write_text("text, not a WAV file, written by tests/cases/convert/generate.py\n")


if __name__ == "__main__":
    main()
