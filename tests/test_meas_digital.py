import numpy as np
import pytest

from cowrie_meas.digital import decoder_codes, read_eprint

HEADER = "\n**** Results Data ****\n\nTime or Step\nvalid\nover\ncode2\ncode1\ncode0\n\n\n"


def write(tmp_path, rows, header=HEADER):
    path = tmp_path / "codes.txt"
    path.write_text(header + "\n".join(rows) + "\n\nTransient analysis timestep backups: 3\n")
    return path


def test_codes_taken_at_valid_rising_edges(tmp_path):
    path = write(tmp_path, [
        "0.000000000e+00    0s    0s    0s    0s    0s",
        "1.000000000e-04    1s    0s    1s    1s    0s",
        "1.000039000e-04    0s    0s    1s    1s    0s",
        "2.000000000e-04    1s    1s    0s    0s    1s",
        "2.000039000e-04    0s    1s    0s    0s    1s",
    ])
    times, codes, over = decoder_codes(path, width=3)
    assert times == pytest.approx([1e-4, 2e-4])
    # code2 is the most significant bit: 110 is 6, not 3
    assert list(codes) == [6, 1]
    assert list(over) == [False, True]


def test_names_and_values(tmp_path):
    path = write(tmp_path, ["0.0 0s 1s 0s 1s 1s"])
    times, names, values = read_eprint(path)
    assert names == ["valid", "over", "code2", "code1", "code0"]
    assert values.tolist() == [[0, 1, 0, 1, 1]]


@pytest.mark.parametrize("row", [
    "1.0e-04 1s 0s Xs 1s 0s",
    "1.0e-04 1s 0s 1s 1s",
    "1.0e-04 1s 0s 1s 1s 0s 1s",
    "one 1s 0s 1s 1s 0s",
])
def test_garbled_rows_fail(tmp_path, row):
    with pytest.raises(ValueError):
        read_eprint(write(tmp_path, ["0.0 0s 0s 0s 0s 0s", row]))


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_eprint(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_eprint(empty)
    with pytest.raises(ValueError):
        read_eprint(write(tmp_path, []))


def test_missing_node_fails(tmp_path):
    header = HEADER.replace("code1\n", "")
    path = write(tmp_path, ["0.0 0s 0s 0s 0s"], header=header)
    with pytest.raises(ValueError):
        decoder_codes(path, width=3)


def test_times_backwards_fail(tmp_path):
    with pytest.raises(ValueError):
        read_eprint(write(tmp_path, ["2.0e-04 0s 0s 0s 0s 0s", "1.0e-04 1s 0s 0s 0s 0s"]))
