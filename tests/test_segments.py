from pathlib import Path

import pytest

from benches import segments
from benches.segments import RETRIES, SegmentError, compose, run

DECK = """title line
.include benches/sources.inc
.param level=-0.24
.include benches/decoder.inc
.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
tran 1n 252u 0 10n
.endc
.end
"""


@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/signoff/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/signoff/cells.spice")
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    return path


def test_compose_places_configuration_decoder_and_includes(deck):
    text = compose(deck, {".param level=-0.24\n": ".param level=0.12\n"})
    lines = text.split("\n")
    assert lines[:3] == ["title line", ".include /signoff/header.spice", ".include /signoff/cells.spice"]
    assert f".include {Path.cwd() / 'benches/sources.inc'}" in lines
    assert ".param level=0.12" in lines
    assert "benches/decoder.inc" not in text
    assert 'sim_args=["cowrie_decoder_monitor.vvp"]' in text
    assert "$ROOT" not in text


@pytest.mark.parametrize("replacements", [{".param level=0.5\n": ""}, {"0": "1"}])
def test_a_replacement_must_match_once(deck, replacements):
    with pytest.raises(SegmentError, match="exactly once"):
        compose(deck, replacements)


def test_a_deck_without_the_settings_that_reruns_change(deck):
    deck.write_text(DECK.replace(" 0 10n", ""))
    with pytest.raises(SegmentError, match="10n"):
        compose(deck)


def test_reruns_take_other_time_points(deck):
    text = compose(deck)
    reruns = {name: change(text) for name, change in RETRIES}
    assert "tran 1n 252u 0 2n" in reruns["gear2n"] and "method=gear" in reruns["gear2n"]
    assert "tran 1n 252u 0 2n" in reruns["trap2n"] and "method=trap" in reruns["trap2n"]
    assert "tran 1n 252u 0 5n" in reruns["gear5n"]
    assert "method=trap" in reruns["trap"] and "tran 1n 252u 0 10n" in reruns["trap"]
    assert len(set(reruns.values()) | {text}) == len(RETRIES) + 1


@pytest.fixture
def fake_ngspice(tmp_path, ngspice_on_path):
    """An ngspice on the path that keeps each deck it is given, and stops with "timestep too
    small" on a deck with Gear and a 2 ns step."""
    ngspice_on_path(
        'n=$(ls deck_*.sp 2>/dev/null | wc -l)\n'
        'cp "$2" "deck_$n.sp"\n'
        'if grep -q "method=gear" "$2" && grep -q " 0 2n" "$2"; then\n'
        '    echo "doAnalyses: TRAN:  Timestep too small; time = 1e-05"\n'
        "fi\n"
    )
    return tmp_path


def test_a_run_may_start_at_a_retry_and_go_on_from_there(deck, fake_ngspice, monitor):
    folder = fake_ngspice / "segment_0"
    reruns = run([(folder, compose(deck))], start=1)
    first, second = (folder / "deck_0.sp").read_text(), (folder / "deck_1.sp").read_text()
    assert "tran 1n 252u 0 2n" in first and "method=gear" in first
    assert "tran 1n 252u 0 2n" in second and "method=trap" in second
    assert reruns == 1
    assert (folder / "segment_gear2n.log").exists() and not (folder / "deck_2.sp").exists()


def test_a_run_from_the_start_takes_the_deck_as_written(deck, fake_ngspice, monitor):
    folder = fake_ngspice / "segment_0"
    assert run([(folder, compose(deck))]) == 0
    assert (folder / "deck_0.sp").read_text() == compose(deck)


@pytest.fixture
def monitor(tmp_path, monkeypatch):
    path = tmp_path / "Build.RTL" / "cowrie_decoder_monitor.vvp"
    path.parent.mkdir()
    path.write_text("#! vvp\n")
    monkeypatch.setattr(segments, "MONITOR", path)
    return path


def test_the_decoder_is_linked_into_a_run_folder_with_capitals(deck, fake_ngspice, monitor):
    # ngspice lowercases the decoder's path, so the deck names it in the run folder
    folder = fake_ngspice / "Clone.ABC" / "segment_0"
    assert run([(folder, compose(deck))]) == 0
    link = folder / "cowrie_decoder_monitor.vvp"
    assert link.is_symlink() and link.resolve() == monitor


def test_a_decoder_that_is_not_built_fails(deck, fake_ngspice, monitor):
    monitor.unlink()
    with pytest.raises(SegmentError, match="not built"):
        run([(fake_ngspice / "segment_0", compose(deck))])


def test_a_run_that_cannot_open_a_file_stops_at_once(deck, tmp_path, ngspice_on_path, monitor):
    ngspice_on_path('echo "/tmp/x/decoder.vvp: Unable to open input file."\nexec sleep 60\n')
    with pytest.raises(SegmentError, match="could not open"):
        run([(tmp_path / "segment_0", compose(deck))])
