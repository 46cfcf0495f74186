import numpy as np
import pytest

from benches import thermal
from benches.segments import SegmentError

NOISE_DECK = """noise deck
.include benches/sources.inc
.control
option method=gear sparse
noise v(outp,outn) vinput dec 50 20 4k
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
"""


def samples(text):
    """Times and values of a PWL source written by thermal.source."""
    body = text.split("pwl(", 1)[1].rsplit(")", 1)[0].replace("+", " ").split()
    times = np.array([float(word[:-1]) * 1e-9 for word in body[0::2]])
    return times, np.array([float(word) for word in body[1::2]])


def test_source_spans_the_record_on_its_grid():
    times, values = samples(thermal.source(1e-7, 10e-6, 0))
    assert times[0] == 0 and times[-1] >= 10e-6
    assert np.allclose(np.diff(times), thermal.STEP)
    assert values.size == times.size


def test_source_integrates_like_white_noise_of_its_density():
    # one-sided density S: the integral over T has the variance S T / 2
    density, span = 1e-7, 400e-9
    times, values = samples(thermal.source(density, 4e-3, 3))
    per = int(round(span / thermal.STEP))
    whole = values[: values.size // per * per].reshape(-1, per)
    integrals = whole.sum(axis=1) * thermal.STEP
    expected = density**2 * span / 2
    assert np.var(integrals) == pytest.approx(expected, rel=0.1)


def test_source_is_fixed_by_its_seed_and_differs_between_segments():
    assert thermal.source(1e-7, 1e-6, 2) == thermal.source(1e-7, 1e-6, 2)
    assert thermal.source(1e-7, 1e-6, 2) != thermal.source(1e-7, 1e-6, 3)


def test_length_reads_the_one_tran_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\n.control\ntran 1n 139u 0 10n\n.endc\n")
    assert thermal.length(deck) == pytest.approx(139e-6)
    deck.write_text("t\n.control\ntran 1n 139u 0 10n\ntran 1n 2m\n.endc\n")
    with pytest.raises(SegmentError, match="2 tran lines"):
        thermal.length(deck)


@pytest.fixture
def noise_run(tmp_path, monkeypatch, ngspice_on_path):
    """The noise deck in a project copy, and an ngspice on the path that writes the spectrum that
    the test puts in SPECTRUM."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/noise.sp").write_text(NOISE_DECK)
    (tmp_path / "benches/decoder.inc").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", "/signoff/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/signoff/cells.spice")
    ngspice_on_path('cp "$2" ran.sp\nif [ -f "$SPECTRUM" ]; then cp "$SPECTRUM" floor.txt; fi\n')
    return tmp_path


def write_spectrum(folder, frequency, density):
    path = folder / "spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, density]))
    return path


def test_white_floor_is_the_lowest_density_over_the_band(noise_run, monkeypatch):
    frequency = np.logspace(3, 7, 81)
    density = 1.26e-7 * (1 + (3e3 / frequency) ** 0.5 + (frequency / 2e6) ** 2)
    monkeypatch.setenv("SPECTRUM", str(write_spectrum(noise_run, frequency, density)))
    floor = thermal.white_floor(noise_run / "floor")
    assert floor == pytest.approx(density.min())
    ran = (noise_run / "floor/ran.sp").read_text()
    assert "noise v(outp,outn) vinput dec 20 1000 1e+07" in ran and "wrdata floor.txt inoise_spectrum" in ran


def test_white_floor_fails_on_a_short_band(noise_run, monkeypatch):
    frequency = np.logspace(3, 5, 41)
    monkeypatch.setenv("SPECTRUM", str(write_spectrum(noise_run, frequency, np.full(41, 1e-7))))
    with pytest.raises(SegmentError, match="does not span"):
        thermal.white_floor(noise_run / "floor")


def test_white_floor_fails_without_a_spectrum(noise_run, monkeypatch):
    monkeypatch.setenv("SPECTRUM", str(noise_run / "missing.txt"))
    with pytest.raises(SegmentError, match="no noise spectrum"):
        thermal.white_floor(noise_run / "floor")
