from pathlib import Path

import pytest

from benches.segments import RETRIES, SegmentError, compose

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
    assert f'sim_args=["{Path.cwd()}/build/rtl/cowrie_decoder_monitor.vvp"]' in text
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
