import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "decoder_flow.py"
spec = importlib.util.spec_from_file_location("decoder_flow", SCRIPT)
decoder_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_flow)

# a path report ahead of the power section names the fast corner too
FINISH_REPORT = """
==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Path Type: min
Corner: fast
Total                  1.00e-09   1.00e-09   1.00e-09   7.77e-09 100.0%

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.71e-03   1.45e-04   8.67e-07   4.85e-03  49.7%
----------------------------------------------------------------
Total                  8.09e-03   1.67e-03   2.63e-06   9.76e-03 100.0%
                          82.9%      17.1%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.25e-02   2.49e-03   1.59e-06   1.50e-02 100.0%
                          83.4%      16.6%       0.0%
"""


def test_power_is_read_from_the_power_section(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH_REPORT)
    assert decoder_flow.corner_power(report) == {"slow": 9.76e-3, "fast": 1.5e-2}


def test_power_without_a_corner_fails(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH_REPORT.split("Corner: fast\nGroup")[0])
    with pytest.raises(decoder_flow.FlowError, match="at fast"):
        decoder_flow.corner_power(report)


def test_die_size_in_microns(tmp_path):
    definition = tmp_path / "6_final.def"
    definition.write_text(
        "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 353565 300000 ) ;\n"
    )
    assert decoder_flow.die_size(definition) == (353.565, 300.0)


@pytest.mark.parametrize("text", ["", "nan", "inf", "1e30", "-1e+30", "slack"])
def test_unusable_numbers_fail(text):
    with pytest.raises(decoder_flow.FlowError):
        decoder_flow.number(text, "test")


def test_missing_metric_fails(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__timing__setup__ws": 0.3}')
    assert decoder_flow.metric(metrics, "finish__timing__setup__ws") == 0.3
    with pytest.raises(decoder_flow.FlowError, match="no finish__timing__hold__ws"):
        decoder_flow.metric(metrics, "finish__timing__hold__ws")


def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(decoder_flow.FlowError, match="FLOW_HOME"):
        decoder_flow.flow_home()


def test_stopped_flow_prints_no_figures(monkeypatch, tmp_path, capsys):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo placing\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(decoder_flow.FlowError, match="exit 2"):
        decoder_flow.run()
    assert " = " not in capsys.readouterr().out
