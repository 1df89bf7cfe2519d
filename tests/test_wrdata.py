import numpy as np
import pytest

from measure import wrdata


def write(path, rows, columns):
    time = np.linspace(0, 200e-6, rows)
    table = []
    for k in range(columns):
        table += [time, np.full(rows, float(k))]
    np.savetxt(path, np.column_stack(table))


def test_columns_by_name(tmp_path):
    path = tmp_path / "run.txt"
    write(path, 200, 2)
    time, waves = wrdata.load(path, ["first", "second"], 200e-6)
    assert time[-1] == pytest.approx(200e-6)
    assert waves["first"][0] == 0.0
    assert waves["second"][0] == 1.0


def test_short_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    write(path, 200, 2)
    with pytest.raises(ValueError):
        wrdata.load(path, ["first", "second"], 300e-6)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "run.txt"
    write(path, 200, 3)
    with pytest.raises(ValueError):
        wrdata.load(path, ["first", "second"], 200e-6)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 x y\n")
    with pytest.raises(ValueError):
        wrdata.load(path, ["first", "second"], 200e-6)
    with pytest.raises(ValueError):
        wrdata.load(tmp_path / "absent.txt", ["first"], 1e-6)
