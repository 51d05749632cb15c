from pathlib import Path

import numpy as np
import pytest

from nqmeas import MeasurementError, read_columns, read_wrdata, resolve

CASES = Path(__file__).resolve().parent / "cases"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_pair_form_two_real_vectors(tmp_path):
    path = write(tmp_path, "pair.dat", "0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    scale, (first, second) = read_wrdata(path, 2)
    assert list(scale) == [0, 1, 2]
    assert list(first) == [1, 2, 3]
    assert list(second) == [5, 6, 7]


def test_single_scale_form_two_real_vectors(tmp_path):
    path = write(tmp_path, "single.dat", "0 1 5\n1 2 6\n2 3 7\n")
    scale, (first, second) = read_wrdata(path, 2)
    assert list(first) == [1, 2, 3]
    assert list(second) == [5, 6, 7]


def test_complex_pair_and_single_forms_agree(tmp_path):
    pair = write(tmp_path, "pair.dat", "10 1 -1 10 3 4\n20 2 -2 20 5 6\n")
    single = write(tmp_path, "single.dat", "10 1 -1 3 4\n20 2 -2 5 6\n")
    for path in (pair, single):
        scale, (first, second) = read_wrdata(path, 2, complex_values=True)
        assert list(scale) == [10, 20]
        assert first[1] == 2 - 2j
        assert second[0] == 3 + 4j


def test_scale_columns_must_agree(tmp_path):
    path = write(tmp_path, "skew.dat", "0 1 0 5\n1 2 1.5 6\n")
    with pytest.raises(MeasurementError, match="scale column"):
        read_wrdata(path, 2)


def test_wrong_column_count(tmp_path):
    path = write(tmp_path, "five.dat", "0 1 2 3 4\n1 1 2 3 4\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(path, 2)


def test_vecnames_header_and_ngspice_file():
    scale, (loop_gain,) = read_wrdata(CASES / "meas_loop_names.dat", 1, complex_values=True)
    assert scale[0] == 10
    assert abs(loop_gain[0]) == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data rows"),
        ("\n\n", "no data rows"),
        ("1 2\n3 oops\n", "not a row of numbers"),
        ("1 2\n3 4 5\n", "columns"),
        ("1 2\n3 nan\n", "not finite"),
        ("1 2\nv(a) v(b)\n3 4\n", "not a row of numbers"),
    ],
)
def test_bad_tables_fail(tmp_path, text, message):
    path = write(tmp_path, "bad.dat", text)
    with pytest.raises(MeasurementError, match=message):
        read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="can't read"):
        read_columns(tmp_path / "absent.dat")


def test_relative_names_follow_signoff_dir(tmp_path, monkeypatch):
    write(tmp_path, "rel.dat", "0 1\n1 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resolve("rel.dat") == tmp_path / "rel.dat"
    assert resolve("/abs/rel.dat").as_posix() == "/abs/rel.dat"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert resolve("rel.dat").as_posix() == "rel.dat"
    assert np.array_equal(read_wrdata(tmp_path / "rel.dat", 1)[1][0], [1, 2])
