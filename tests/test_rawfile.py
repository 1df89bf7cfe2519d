import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw, vector


def write_binary(path, names, rows, points=None):
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_binary_values_by_name(tmp_path):
    path = tmp_path / "run.raw"
    write_binary(path, ["time", "v(a)", "i(vdd)"], [[0, 1, -2], [1, 3, -4]])
    waves = read_raw(path)
    assert list(vector(waves, "V(A)")) == [1, 3]
    assert list(vector(waves, "i(vdd)")) == [-2, -4]


def test_ascii_values(tmp_path):
    path = tmp_path / "run.raw"
    text = "Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t5.0\n 1\t1.0\n\t6.0\n"
    path.write_text(text)
    assert list(read_raw(path)["v(a)"]) == [5.0, 6.0]


def test_short_binary_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_binary(path, ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: t\nNo. Points: x\nBinary:\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_binary(path, ["time", "v(a)"], [[0, 1]])
    with pytest.raises(RawFileError):
        vector(read_raw(path), "v(b)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")
