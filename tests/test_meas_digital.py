import pytest

from cowrie_meas.digital import failed_checks, read_code_log, read_testbench_cases, read_window_log

# two windows of a 30% square wave, as the monitor writes them, and an OVER frame
LOG = (
    "375434.955 2457 0 125099.415 250091.415 125361.117 250360.929 9598 32002\n"
    "500555.853 2458 0 250091.415 375083.415 250360.929 375360.741 9600 32001\n"
    "625555.853 8191 1 500000.000 500000.000 500000.000 500000.000 0 0\n"
)


def write(tmp_path, text):
    path = tmp_path / "decoder_codes.txt"
    path.write_text(text)
    return path


def test_codes_windows_and_flags(tmp_path):
    log = read_code_log(write(tmp_path, LOG))
    assert log.time == pytest.approx([375.434955e-6, 500.555853e-6, 625.555853e-6])
    assert list(log.code) == [2457, 2458, 8191]
    assert list(log.over) == [False, False, True]
    assert list(log.high) == [9598, 9600, 0]
    assert log.closed[0] == pytest.approx(250.360929e-6)
    assert log.centre[1] == pytest.approx((250.091415e-6 + 375.083415e-6) / 2)


def test_duty_of_counted_windows(tmp_path):
    log = read_code_log(write(tmp_path, LOG))
    counted = log._replace(**{name: value[:2] for name, value in log._asdict().items()})
    assert counted.duty == pytest.approx([9598 / 32002, 9600 / 32001])
    with pytest.raises(ValueError, match="OVER"):
        log.duty


@pytest.mark.parametrize("text", [
    "375434.955 2457 0 125099.415 250091.415 125361.117 250360.929 9598\n",
    "375434.955 2457 0 125099.415 250091.415 125361.117 250360.929 9598 32002 1\n",
    "375434.955 24x7 0 125099.415 250091.415 125361.117 250360.929 9598 32002\n",
    "375434.955 8192 0 125099.415 250091.415 125361.117 250360.929 9598 32002\n",
    "375434.955 -1 0 125099.415 250091.415 125361.117 250360.929 9598 32002\n",
    "375434.955 2457 2 125099.415 250091.415 125361.117 250360.929 9598 32002\n",
    # more high clocks than clocks, a window that closes before it opens
    "375434.955 2457 0 125099.415 250091.415 125361.117 250360.929 32003 32002\n",
    "375434.955 2457 0 125099.415 250091.415 250360.929 125361.117 9598 32002\n",
    # times that do not increase
    "500555.853 2458 0 250091.415 375083.415 250360.929 375360.741 9600 32001\n"
    "375434.955 2457 0 125099.415 250091.415 125361.117 250360.929 9598 32002\n",
])
def test_garbled_logs_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_code_log(write(tmp_path, text))


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_code_log(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        read_code_log(write(tmp_path, "\n"))


WINDOWS = (
    "125099.415 250091.415 125361.117 250360.929 9598 32002\n"
    "250091.415 375083.415 250360.929 375360.741 9600 32001\n"
)


def test_windows_as_they_close(tmp_path):
    path = tmp_path / "decoder_windows.txt"
    path.write_text(WINDOWS)
    log = read_window_log(path)
    assert log.closed == pytest.approx([250.360929e-6, 375.360741e-6])
    assert log.duty == pytest.approx([9598 / 32002, 9600 / 32001])


@pytest.mark.parametrize("text", [
    "",
    "125099.415 250091.415 125361.117 250360.929 9598\n",
    "125099.415 250091.415 125361.117 250360.929 95x8 32002\n",
    "125099.415 250091.415 125361.117 250360.929 32003 32002\n",
    "125099.415 250091.415 250360.929 125361.117 9598 32002\n",
    WINDOWS.splitlines(True)[1] + WINDOWS.splitlines(True)[0],
])
def test_bad_window_lines_raise(tmp_path, text):
    path = tmp_path / "decoder_windows.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_window_log(path)


# output of the decoder testbench, with a miss line and vvp's own closing line
CASES = ("over_range", "exit_at_tick", "random_1")
OUTPUT = (
    "case over_range: 40 checks, 0 failures, 0 unknown outputs\n"
    "  miss exit_at_tick: clock 96094: OVER 0, expected 1\n"
    "case exit_at_tick: 21 checks, 3 failures, 0 unknown outputs\n"
    "case random_1: 26 checks, 1 failures, 15 unknown outputs\n"
    "end of cases\n"
    "benches/decoder_tb.sv:578: $finish called at 19083720703125 (1fs)\n"
)


def test_testbench_cases_and_totals():
    cases = read_testbench_cases(OUTPUT, CASES)
    assert [case.name for case in cases] == list(CASES)
    assert [case.checks for case in cases] == [40, 21, 26]
    assert failed_checks(cases) == 4
    assert sum(case.unknown_outputs for case in cases) == 15


def test_case_without_checks_fails():
    text = OUTPUT.replace("40 checks, 0 failures", "0 checks, 0 failures")
    assert failed_checks(read_testbench_cases(text, CASES)) == 5


@pytest.mark.parametrize("text", [
    # a case missing, a case twice, a case not listed, out of order
    OUTPUT.replace("case random_1: 26 checks, 1 failures, 15 unknown outputs\n", ""),
    OUTPUT.replace("end of cases", "case random_1: 26 checks, 1 failures, 15 unknown outputs\nend of cases"),
    OUTPUT.replace("case random_1", "case random_9"),
    OUTPUT.replace("case over_range", "case swap").replace("case exit_at_tick", "case over_range")
    .replace("case swap", "case exit_at_tick"),
    # garbled lines, and a run that stopped before its end
    OUTPUT.replace("21 checks, 3 failures", "21 checks, x failures"),
    OUTPUT.replace("0 failures, 0 unknown outputs", "0 failures, 0 unknown"),
    OUTPUT.replace("end of cases\n", ""),
    "",
])
def test_garbled_testbench_output_fails(text):
    with pytest.raises(ValueError):
        read_testbench_cases(text, CASES)
