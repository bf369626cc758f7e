"""Raw file reader"""

import numpy as np
import pytest

from vernotch import rawfile


def write_raw(path, table, names=("time", "v(a)")):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_reads_vectors(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 0.5], [2e-9, 0.25]])
    write_raw(tmp_path / "a.raw", table)
    vectors = rawfile.read(tmp_path / "a.raw")
    assert vectors["v(a)"] == pytest.approx([1.0, 0.5, 0.25])
    assert vectors["time"][-1] == pytest.approx(2e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "a.raw", np.ones((10, 2)))
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-20])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(32))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")


def test_text_file_fails(tmp_path):
    (tmp_path / "a.raw").write_text("time v(a)\n0 1\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")
