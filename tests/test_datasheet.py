import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from cowrie_meas.dynamic import spectrum
from tools.datasheet import (
    ROOT,
    DatasheetError,
    amplitude_tone,
    configurations,
    curve_section,
    dc_steps_curves,
    decoder_figures,
    extra_section,
    level_duties,
    model_logs,
    performance,
    performance_table,
    plot_sweep,
    power_section,
    read_sweep,
    read_values,
    source_of,
    supply_power,
    sweep_series,
    tone_codes,
)

CASES = Path(__file__).parent / "cases"

CONFIG = {
    "name": "crossings",
    "rows": [
        {"name": "limit_cycle_frequency", "figure": "limit_cycle.freq_mhz", "min": 1.5, "max": 3.5, "unit": "MHz",
         "about": "limit-cycle frequency at zero input"},
        {"name": "dac_ron", "figure": "dac_ron.ron_at_0v5_ohm", "max": 1000, "unit": "Ohm",
         "about": "largest DC resistance of the four DAC switch paths with both pins at 0.5 V"},
        {"name": "offset_sigma_stretch", "figure": "offset.offset_mv", "samples": 2, "statistic": "sigma", "max": 1.5,
         "unit": "mV", "stretch": True},
        {"name": "decoder_bench", "figure": "decoder_tb.failures", "max": 0,
         "about": "failed checks of the decoder's self-checking bench"},
    ],
    "corners": [],
}
PENDING = [("crossings:spec:decoder_bench", "the decoder's bench is not built yet")]

CORE_CELLS = """* The cells of bench limit_cycle
* cowrie_opamp, extracted by Magic
.subckt cowrie_opamp vdda vssa
.ends
* cowrie_comparator, extracted by Magic
.subckt cowrie_comparator vdda vssa
.ends
* cowrie_bias
.subckt cowrie_bias_replica vdda vssa
.ends
.subckt cowrie_bias vdda vssa
.ends
* cowrie_dac
.subckt cowrie_dac vdda vssa
.ends
"""
DAC_CELLS = "* The cells of bench dac_ron\n* cowrie_dac\n.subckt cowrie_dac vdda vssa\n.ends\n"

EXPECTED = [
    "| row | limit | worst | at | least to greatest | source | status |",
    "|---|---|---|---|---|---|---|",
    "| limit-cycle frequency at zero input (`limit_cycle_frequency`) | 1.5 to 3.5 MHz | 1.7417 MHz | ff_wcs_1v26_0c"
    " | 1.7417 to 2.9251 MHz | extracted core | met |",
    "| largest DC resistance of the four DAC switch paths with both pins at 0.5 V (`dac_ron`) | at most 1000 Ohm"
    " | 912.92 Ohm | ss_bcs_1v14_85c |  | schematic | met |",
    "| `offset_sigma_stretch` | at most 1.5 mV | 0.93459 mV | ff_bcs_1v14_85c, sigma of 2 samples |  | extracted core"
    " | met (stretch) |",
    "| failed checks of the decoder's self-checking bench (`decoder_bench`) | at most 0 |  |  |  | RTL in Icarus"
    " | not measured, pending |",
    "",
    "Pending rows of this configuration, with the reason that `signoff/pending` gives:",
    "",
    "| row | reason |",
    "|---|---|",
    "| `decoder_bench` | the decoder's bench is not built yet |",
]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "crossings"
    (folder / "spec").mkdir(parents=True)
    for name in ("table.md", "values.csv"):
        shutil.copy(CASES / "datasheet" / name, folder / "spec" / name)
    for bench, corner, cells in [
        ("limit_cycle", "ss_bcs_1v14_85c", CORE_CELLS),
        ("limit_cycle", "ff_wcs_1v26_0c", CORE_CELLS),
        ("limit_cycle", "ff_bcs_1v14_85c", CORE_CELLS),
        ("dac_ron", "ss_bcs_1v14_85c", DAC_CELLS),
        ("offset", "ff_bcs_1v14_85c_sample_1", CORE_CELLS),
        ("offset", "ff_bcs_1v14_85c_sample_2", CORE_CELLS),
    ]:
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "cells.spice").write_text(cells)
    (folder / "report.json").write_text(json.dumps({"name": "crossings", "verdict": "OPEN", "checks": {}, "figures": {}}))
    return tmp_path


def test_known_values_give_table_lines(run):
    result = performance(CONFIG, run, PENDING, partial=False)
    assert result.verdict == "SIGNOFF OPEN"
    assert performance_table(result) == EXPECTED


def test_missing_row_fails_unless_partial(run):
    table = run / "crossings" / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if "DAC switch" not in line))
    with pytest.raises(DatasheetError, match="row dac_ron is missing"):
        performance(CONFIG, run, PENDING, partial=False)
    row = performance(CONFIG, run, PENDING, partial=True).rows[1]
    assert (row.name, row.worst, row.status) == ("dac_ron", "", "not in this run")


def test_missing_report_fails_unless_partial(run):
    (run / "crossings" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="not a signoff run"):
        performance(CONFIG, run, PENDING, partial=False)
    assert performance(CONFIG, run, PENDING, partial=True).verdict == "signoff sim, no verdict"


@pytest.mark.parametrize("missing", ["values.csv", "table.md"])
def test_missing_table_fails(run, missing):
    (run / "crossings" / "spec" / missing).unlink()
    with pytest.raises(DatasheetError, match=f"{missing}: no such file"):
        performance(CONFIG, run, PENDING, partial=True)


def test_missing_configuration_fails_unless_partial(tmp_path):
    with pytest.raises(DatasheetError, match="no run of configuration crossings"):
        performance(CONFIG, tmp_path, PENDING, partial=False)
    assert not performance(CONFIG, tmp_path, PENDING, partial=True).present


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
        ("912.9213", "912.9x", "not a number"),
        ("912.9213", "nan", "unreadable row"),
        ("2.8782,MHz,schematic", "2.8782,MHz", "4 fields"),
        ("2.8782,MHz,schematic", "2.8782,MHz,drawn", "unknown netlist"),
    ],
)
def test_garbled_values_fail(run, old, new, message):
    path = run / "crossings" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        performance(CONFIG, run, PENDING, partial=True)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("| 1.7417 | MHz", "| 1.7418 | MHz", "not among its values"),
        ("met on the schematic |\n| largest", "passed |\n| largest", "unknown status"),
        ("| 912.92 | Ohm | ss_bcs_1v14_85c | 912.92 | 912.92 |", "| 912.92 | Ohm | ss_bcs_1v14_85c |", "8"),
        ("| limit-cycle frequency at zero input |", "| limit cycle |", "not in configuration"),
    ],
)
def test_garbled_table_fails(run, old, new, message):
    path = run / "crossings" / "spec" / "table.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        performance(CONFIG, run, PENDING, partial=True)


def test_values_read_in_both_quoting_forms():
    values = read_values(CASES / "datasheet" / "values.csv")
    assert values[-1]["where"] == "ff_bcs_1v14_85c, sigma of 2 samples"
    assert values[-1]["value"] == pytest.approx(0.9345945)


def test_source_map_rejects_unexpected_netlist_column(run):
    path = run / "crossings" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("1.7417,MHz,schematic", "1.7417,MHz,configured"))
    with pytest.raises(DatasheetError, match="expects schematic"):
        performance(CONFIG, run, PENDING, partial=True)


def test_source_map_rejects_a_schematic_core(run):
    # a run made with --schematic says "schematic" in its netlist column too
    cells = run / "crossings" / "spec" / "limit_cycle" / "ff_wcs_1v26_0c" / "cells.spice"
    cells.write_text(CORE_CELLS.replace(", extracted by Magic", ""))
    with pytest.raises(DatasheetError, match="expects extracted"):
        performance(CONFIG, run, PENDING, partial=True)


def test_source_map_rejects_an_extracted_dac(run):
    cells = run / "crossings" / "spec" / "dac_ron" / "ss_bcs_1v14_85c" / "cells.spice"
    cells.write_text(DAC_CELLS.replace("* cowrie_dac\n", "* cowrie_dac, extracted by Magic\n"))
    with pytest.raises(DatasheetError, match="source 'schematic'"):
        performance(CONFIG, run, PENDING, partial=True)


def test_source_map_needs_the_bench_runs(run):
    shutil.rmtree(run / "crossings" / "spec" / "offset")
    with pytest.raises(DatasheetError, match="no runs of bench offset"):
        performance(CONFIG, run, PENDING, partial=True)


def test_source_map_names_every_figure_once():
    assert source_of("model.sndr_db").label == "model"
    assert source_of("model.duty_error_plus50_pct").label == "model against the extracted core"
    assert source_of("model.freq_error_minus50_pct").label == "model against the extracted core"
    assert source_of("tone.code_difference_rms_lsb").label == "model against the extracted core"
    assert source_of("tone.sinad_db").label == "extracted core"
    assert source_of("comparator_hysteresis.hysteresis_mv").netlist == "layout"
    with pytest.raises(DatasheetError, match="no source"):
        source_of("model.freq_mhz")
    with pytest.raises(DatasheetError, match="no source"):
        source_of("unknown_bench.value")


def test_every_configured_figure_has_one_source():
    figures = {row["figure"] for config in configurations(ROOT / "signoff") for row in config["rows"]}
    assert "model.sndr_db" in figures
    for figure in figures:
        source_of(figure)


def test_sweep_keeps_failed_points(tmp_path):
    comments, points = read_sweep(CASES / "sndr_sweep.csv")
    assert len(comments) == 4 and len(points) == 12
    failed = [(point.corner, point.amplitude_dbfs, point.frequency_hz, point.result) for point in points if point.sndr_db is None]
    assert failed == [("tt_1v20_27c", -1, 2992.1875, "model run failed"), ("ss_1v14_0c", -20, 992.1875, "1000 codes")]

    amplitude = sweep_series(points, "ss_1v14_0c", "amplitude")
    assert [point.amplitude_dbfs for point in amplitude] == [-60, -20, -1, 0]
    assert amplitude[1].sndr_db is None
    assert amplitude_tone(points) == (992.1875, 127, 1024)
    frequency = sweep_series(points, "tt_1v20_27c", "frequency")
    assert [point.frequency_hz for point in frequency] == [50.78125, 992.1875, 2992.1875]
    assert [point.codes for point in frequency] == [2048, 1024, 1024]
    assert frequency[-1].sndr_db is None

    picture = tmp_path / "sweep.png"
    plot_sweep(points, "frequency", "test", picture)
    assert 0 < picture.stat().st_size < 100_000


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("# two corners", "two corners", "comments"),
        ("corner,amplitude_dbfs", "corner,amplitude", "header"),
        ("-60,1000.0,992.1875,127,1024,0,4.10,ok", "-60,1000.0,992.1875,127,1024,0,4.10,", "unreadable"),
        ("-60,1000.0,992.1875,127,1024,0,4.10,ok", "-60,1000.0,992.1875,127,1024,,4.10,ok", "OVER count"),
        ("-60,1000.0,992.1875,127,1024,0,4.10,ok", "-60,1000.0,992.1875,127,x,0,4.10,ok", "unreadable"),
        ("-60,1000.0,992.1875,127,1024,0,4.10,ok", "-60,1000.0,992.1875,1024,0,4.10,ok", "8 fields"),
        ("-60,1000.0,992.1875,127,1024,0,4.10,ok", "-60,1000.0,1000.0,127,1024,0,4.10,ok", "not 127 cycles"),
        ("-60,1000.0,992.1875,127,1024,0,4.10,ok", "-60,1000.0,992.1875,131,1024,0,4.10,ok", "not 131 cycles"),
    ],
)
def test_garbled_sweep_fails(tmp_path, old, new, message):
    text = (CASES / "sndr_sweep.csv").read_text()
    assert old in text
    path = tmp_path / "sweep.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        read_sweep(path)
    with pytest.raises(DatasheetError, match="no such file"):
        read_sweep(tmp_path / "none.csv")


def write_dc_steps(path, levels, high_ns, period_ns=500, dwell_ns=9000, ramp_ns=100, vdd=1.2):
    """Levels of dwell_ns joined by ramps, and a square wave whose high time is high_ns at each level."""
    time = np.arange(0, len(levels) * (dwell_ns + ramp_ns) - ramp_ns + 1) * 1.0
    diff = np.interp(time, *zip(*[(index * (dwell_ns + ramp_ns) + offset, level) for index, level in enumerate(levels)
                                  for offset in (0, dwell_ns)]))
    index = np.minimum(time // (dwell_ns + ramp_ns), len(levels) - 1).astype(int)
    mod = np.where(time % period_ns < np.array(high_ns)[index], vdd, 0.0)
    np.savetxt(path, np.column_stack([time * 1e-9, mod, time * 1e-9, diff]))


def test_level_duties_known_answer(tmp_path):
    # one clock of 1 ns over the ideal high time at each level, so a swapped edge reads 1 - duty
    levels = [-0.15, 0.0, 0.15]
    write_dc_steps(tmp_path / "dc_steps.txt", levels, [126, 251, 376])
    found, duties = level_duties(tmp_path / "dc_steps.txt", 1.2)
    assert found == pytest.approx(levels)
    assert duties == pytest.approx([0.252, 0.502, 0.752], abs=1e-9)


def test_dc_steps_log_must_agree(tmp_path):
    config = {"name": "cowrie", "rows": [{"name": "duty_cycle_inl", "figure": "dc_steps.inl_pct"}],
              "corners": [{"name": "tt_1v20_27c", "vdd": 1.2}]}
    folder = tmp_path / "cowrie" / "spec" / "dc_steps" / "tt_1v20_27c"
    folder.mkdir(parents=True)
    (tmp_path / "cowrie" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nduty_cycle_inl,tt_1v20_27c,0.0079,% of full scale,schematic\n")
    write_dc_steps(folder / "dc_steps.txt", [-0.15, 0.0, 0.15], [126, 251, 376])
    log = "reruns = 0\nduty_00 = 0.25200\nduty_01 = 0.50200\nduty_02 = 0.75200\ninl_pct = 0.0000\n"
    (folder / "command.log").write_text(log)
    [(name, corner, levels, duties)] = dc_steps_curves(tmp_path, [config])
    assert (name, corner) == ("cowrie", "tt_1v20_27c")
    assert duties == pytest.approx([0.252, 0.502, 0.752])

    (folder / "command.log").write_text(log.replace("duty_01 = 0.50200", "duty_01 = 0.50300"))
    with pytest.raises(DatasheetError, match="level 1"):
        dc_steps_curves(tmp_path, [config])
    (folder / "command.log").write_text(log.replace("duty_02 = 0.75200\n", ""))
    with pytest.raises(DatasheetError, match="2 duty lines for 3 levels"):
        dc_steps_curves(tmp_path, [config])
    (folder / "dc_steps.txt").unlink()
    with pytest.raises(FileNotFoundError):
        dc_steps_curves(tmp_path, [config])


def test_decoder_figures_only_where_the_flow_ran(tmp_path):
    assert decoder_figures(tmp_path) is None
    folder = tmp_path / "cowrie" / "spec" / "decoder_flow" / "tt_1v20_27c"
    folder.mkdir(parents=True)
    with pytest.raises(DatasheetError, match="command.log: no such file"):
        decoder_figures(tmp_path)
    (folder / "command.log").write_text("cell_count = 1520\ncore_area_um2 = 12000.5\nsetup_slack_ns = 0.4\n")
    assert decoder_figures(tmp_path) == {"cell_count": "1520", "core_area_um2": "12000.5"}
    (folder / "command.log").write_text("cell_count = 1520\npower_fast_uw = high\n")
    with pytest.raises(DatasheetError, match="not a number"):
        decoder_figures(tmp_path)


MODEL_CONFIG = {
    "name": "cowrie",
    "rows": [{"name": "sndr", "figure": "model.sndr_db"}, {"name": "tone_sinad", "figure": "tone.sinad_db"}],
    "corners": [{"name": "tt_1v20_27c"}, {"name": "ss_1v14_0c"}],
}


@pytest.fixture
def model_run(tmp_path):
    """The model bench's log and tone codes at tt_1v20_27c, where its row was measured."""
    spec = tmp_path / "cowrie" / "spec"
    folder = spec / "model" / "tt_1v20_27c"
    folder.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nsndr,tt_1v20_27c,63.8,dB,schematic\n")
    shutil.copy(CASES / "datasheet" / "model_command.log", folder / "command.log")

    # eight codes of lead-in at zero, then 127 cycles in 1024 codes
    index = np.arange(8 + 1024)
    codes = np.where(index < 8, 4096, np.round(4096 + 3650 * np.cos(2 * np.pi * 127 * (index - 8) / 1024)))
    np.savetxt(folder / "codes_tone.txt", np.column_stack([(index + 1) * 125e3, codes, np.zeros(index.size)]), fmt="%d")
    return tmp_path


def test_model_logs_read_the_frequency_and_tone_figures(model_run):
    logs = model_logs(model_run, MODEL_CONFIG)
    assert list(logs) == ["tt_1v20_27c"]
    figures = logs["tt_1v20_27c"]
    assert (figures["tone_hz"], figures["scored_codes"], figures["sndr_db"]) == ("992.1875", "1024", "63.80")
    assert (figures["freq_error_minus50_pct"], figures["freq_error_plus50_pct"]) == ("0.451", "0.666")
    assert figures["fit_loop_delay_ns"] == "29.410"

    lines = extra_section({"model": logs, "model_corners": ["tt_1v20_27c", "ss_1v14_0c"], "decoder": None, "pending": []})
    assert "| tt_1v20_27c | -50% | 1.5802 | 1.5731 | 0.451 |" in lines
    assert "| tt_1v20_27c | zero | 2.0886 | 2.0886 | fitted |" in lines
    assert "| tt_1v20_27c | +50% | 1.5655 | 1.5760 | 0.666 |" in lines
    assert "| loop delay, fitted to the period at zero input | ns | 29.410 |" in lines
    assert "The model bench is not in this run at ss_1v14_0c." in lines

    (model_run / "cowrie" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nsndr,tt_1v20_27c,63.8,dB,schematic\nsndr,ss_1v14_0c,63.1,dB,schematic\n")
    with pytest.raises(DatasheetError, match="measured at ss_1v14_0c, and no bench log"):
        model_logs(model_run, MODEL_CONFIG)


def test_tone_codes_follow_the_log(model_run):
    tone = tone_codes(model_run, MODEL_CONFIG, model_logs(model_run, MODEL_CONFIG))
    assert (tone.codes.size, tone.frequency, tone.cycles) == (1024, "992.1875", 127)
    assert tone.codes[0] == 4096 + 3650
    bins, power = spectrum(tone.codes, 8e3)
    assert int(np.argmax(power)) == 127 and bins[127] == pytest.approx(992.1875)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("scored_codes = 1024\n", "", "no scored_codes"),
        ("tone_hz = 992.1875\n", "", "no tone_hz"),
        ("sndr_db = 63.80\n", "", "no sndr_db"),
        ("scored_codes = 1024", "scored_codes = 1024.5", "not a count"),
        ("tone_hz = 992.1875", "tone_hz = 1000", "128.0000 cycles in 1024 codes"),
        ("tone_hz = 992.1875", "tone_hz = 995", "not a prime number of cycles"),
        ("tone_hz = 992.1875", "tone_hz = 4000", "half the sample rate"),
        ("scored_codes = 1024", "scored_codes = 2048", "254.0000 cycles in 2048 codes"),
    ],
)
def test_garbled_model_log_fails(model_run, old, new, message):
    path = model_run / "cowrie" / "spec" / "model" / "tt_1v20_27c" / "command.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        tone_codes(model_run, MODEL_CONFIG, model_logs(model_run, MODEL_CONFIG))


def test_tone_codes_need_clean_codes(model_run):
    path = model_run / "cowrie" / "spec" / "model" / "tt_1v20_27c" / "codes_tone.txt"
    lines = path.read_text().splitlines(True)
    logs = model_logs(model_run, MODEL_CONFIG)

    # OVER in the lead-in is not scored
    lines[3] = lines[3][:-2] + "1\n"
    path.write_text("".join(lines))
    assert tone_codes(model_run, MODEL_CONFIG, logs).codes.size == 1024
    lines[500] = lines[500][:-2] + "1\n"
    path.write_text("".join(lines))
    with pytest.raises(DatasheetError, match="OVER is set in a scored code"):
        tone_codes(model_run, MODEL_CONFIG, logs)
    path.write_text("".join(lines[:1000]))
    with pytest.raises(DatasheetError, match="1000 lines of 3 columns, need 1032"):
        tone_codes(model_run, MODEL_CONFIG, logs)
    path.unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        tone_codes(model_run, MODEL_CONFIG, logs)

    (model_run / "cowrie" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert tone_codes(model_run, MODEL_CONFIG, logs) is None


def test_curves_give_the_exact_tones(model_run, tmp_path):
    logs = model_logs(model_run, MODEL_CONFIG)
    data = {"label": "run of commit 0000000", "duty": [], "sweep": read_sweep(CASES / "sndr_sweep.csv"),
            "sweep_path": CASES / "sndr_sweep.csv", "model": logs, "tone": tone_codes(model_run, MODEL_CONFIG, logs)}
    out = tmp_path / "out"
    out.mkdir()
    text = "\n".join(curve_section(data, out))
    assert "1024 codes after the first 8, a tone of 992.1875 Hz (127 cycles in the record) at -1 dBFS" in text
    assert "read 63.80 dB SNDR" in text
    assert "The tone is at 992.1875 Hz, 127 cycles in 1024 codes." in text
    assert "| -1 | 50.78125 | 13 in 2048 | 64.50 | 63.50 |" in text
    assert "| -20 | 992.1875 | 127 in 1024 | 44.00 | failed: 1000 codes |" in text
    for name in ("datasheet_sndr_amplitude.png", "datasheet_sndr_frequency.png", "datasheet_spectrum.png"):
        assert 0 < (out / name).stat().st_size < 200_000


def test_amplitude_sweep_at_one_tone(tmp_path):
    text = (CASES / "sndr_sweep.csv").read_text()
    path = tmp_path / "sweep.csv"
    path.write_text(text.replace("ss_1v14_0c,-1,1000.0,992.1875,127,1024", "ss_1v14_0c,-1,1000.0,1007.8125,129,1024"))
    _, points = read_sweep(path)
    with pytest.raises(DatasheetError, match="ran at 2 tones"):
        amplitude_tone(points)


POWER_CONFIGS = [
    {"name": "cowrie", "rows": [{"name": "limit_cycle_frequency", "figure": "limit_cycle.freq_mhz"},
                                {"name": "analog_power", "figure": "limit_cycle.power_uw", "max": 120,
                                 "corners": ["tt_1v20_27c"]}],
     "corners": [{"name": "tt_1v20_27c"}, {"name": "ff_1v26_85c"}]},
    {"name": "crossings", "rows": [{"name": "limit_cycle_frequency", "figure": "limit_cycle.freq_mhz"}],
     "corners": [{"name": "ff_bcs_1v14_85c"}]},
]


@pytest.fixture
def power_run(tmp_path):
    for config, corner, power in [("cowrie", "tt_1v20_27c", "86.826"), ("cowrie", "ff_1v26_85c", "142.310"),
                                  ("crossings", "ff_bcs_1v14_85c", "119.500")]:
        folder = tmp_path / config / "spec" / "limit_cycle" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"reruns = 0\nfreq_mhz = 2.0886\npower_uw = {power}\nduty_zero = 0.50010\n")
    (tmp_path / "cowrie" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nlimit_cycle_frequency,tt_1v20_27c,2.0886,MHz,schematic\n"
        "limit_cycle_frequency,ff_1v26_85c,2.9042,MHz,schematic\nanalog_power,tt_1v20_27c,86.826,uW,schematic\n")
    (tmp_path / "crossings" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nlimit_cycle_frequency,ff_bcs_1v14_85c,2.9251,MHz,schematic\n")
    return tmp_path


def test_power_at_every_corner_beside_the_typical_row(power_run):
    powers = supply_power(power_run, POWER_CONFIGS)
    assert powers == [("cowrie", "tt_1v20_27c", 86.826), ("cowrie", "ff_1v26_85c", 142.31),
                      ("crossings", "ff_bcs_1v14_85c", 119.5)]
    lines = power_section(powers, POWER_CONFIGS)
    assert lines[0].startswith("The analog power row (`analog_power`) is judged at tt_1v20_27c only")
    assert lines[0].endswith("It exceeds 120 uW at ff_1v26_85c.")
    assert "| ff_1v26_85c | cowrie | 142.31 uW | above |" in lines
    assert "| ff_bcs_1v14_85c | crossings | 119.5 uW | within |" in lines
    assert power_section([], POWER_CONFIGS)[0].endswith("the VDDA power at the other corners is not given.")


def test_power_row_must_match_the_bench_log(power_run):
    values = power_run / "cowrie" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("analog_power,tt_1v20_27c,86.826", "analog_power,tt_1v20_27c,86.9"))
    with pytest.raises(DatasheetError, match="analog_power reads 86.9 uW"):
        supply_power(power_run, POWER_CONFIGS)


def test_power_needs_a_log_where_the_bench_ran(power_run):
    shutil.rmtree(power_run / "cowrie" / "spec" / "limit_cycle" / "ff_1v26_85c")
    with pytest.raises(DatasheetError, match="measured at ff_1v26_85c, and no bench log"):
        supply_power(power_run, POWER_CONFIGS)
    log = power_run / "crossings" / "spec" / "limit_cycle" / "ff_bcs_1v14_85c" / "command.log"
    log.write_text("freq_mhz = 2.9251\n")
    with pytest.raises(DatasheetError, match="no power_uw"):
        supply_power(power_run, POWER_CONFIGS[1:])
