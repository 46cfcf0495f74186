import pytest

from cowrie_meas.digital import read_code_log


def write(tmp_path, text):
    path = tmp_path / "decoder_codes.txt"
    path.write_text(text)
    return path


def test_codes_times_and_flags(tmp_path):
    path = write(tmp_path, "375004.000 4915 0\n500008.000 8191 1\n")
    times, codes, over = read_code_log(path)
    # the monitor writes nanoseconds
    assert times == pytest.approx([375.004e-6, 500.008e-6])
    assert list(codes) == [4915, 8191]
    assert list(over) == [False, True]


@pytest.mark.parametrize("text", [
    "375004.000 4915\n",
    "375004.000 4915 0 1\n",
    "375004.000 49x5 0\n",
    "375004.000 8192 0\n",
    "375004.000 -1 0\n",
    "375004.000 4915 2\n",
    "500008.000 4915 0\n375004.000 4915 0\n",
    "375004.000 4915 0\n375004.000 4915 0\n",
])
def test_garbled_logs_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_code_log(write(tmp_path, text))


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_code_log(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        read_code_log(write(tmp_path, "\n"))
