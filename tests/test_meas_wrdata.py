import numpy as np
import pytest

from cowrie_meas.wrdata import read_wrdata


def write_table(path, table):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in table))


def test_real_vectors(tmp_path):
    time = np.array([0.0, 1e-9, 1e-9, 2.5e-9, 4e-9])
    first = np.array([0.0, 0.6, 0.6, 1.2, 1.2])
    second = -first
    path = tmp_path / "tran.txt"
    write_table(path, np.column_stack([time, first, time, second]))

    scale, vectors = read_wrdata(path)
    assert len(vectors) == 2
    assert np.allclose(scale, time, rtol=1e-8, atol=0)
    assert np.allclose(vectors[0], first) and np.allclose(vectors[1], second)


def test_complex_vectors(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    gain = np.array([10 - 1j, 5 - 3j, 0.5 - 2j])
    path = tmp_path / "ac.txt"
    write_table(path, np.column_stack([frequency, gain.real, gain.imag]))

    scale, (vector,) = read_wrdata(path, complex_values=True)
    assert np.allclose(scale, frequency) and np.allclose(vector, gain)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("\n   \n", "no data"),
        (" 0 1 0 2\n 1 2 1 3\n 2 2 2 0x\n", r":3: non-numeric field '0x'"),
        (" 0 1 0 2\n 1 2 1\n", ":2: 3 columns, expected 4"),
        (" 0 1 0\n 1 2 1\n", "3 columns is not a multiple of 2"),
        (" 0 1 0 2\n 2 2 2 3\n 1 2 1 3\n", "decreases at data row 3"),
        (" 0 1 0 2\n 1 2 1.5 3\n", "column 3 differs"),
        (" 0 1 0 2\n 1 nan 1 3\n", "non-finite value in data row 2"),
    ],
)
def test_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)
