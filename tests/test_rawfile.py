import numpy as np
import pytest

from keenlift.rawfile import RawError, read, vector


def write_raw(path, names, table, binary=True):
    points = len(table)
    lines = ["Title: * test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        data = "\n".join(lines + ["Binary:"]).encode() + b"\n"
        data += np.asarray(table, dtype="<f8").tobytes()
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f"{index}\t{row[0]!r}")
            rows += [f"\t{value!r}" for value in row[1:]]
        data = "\n".join(lines + ["Values:"] + rows).encode() + b"\n"
    path.write_bytes(data)
    return path


TABLE = [[0.0, 0.6, 1e-9], [1e-10, 0.3, 2e-9], [2e-10, 0.0, 3e-9]]


@pytest.mark.parametrize("binary", [True, False])
def test_reads_binary_and_ascii(tmp_path, binary):
    path = write_raw(tmp_path / "point.raw", ["time", "v(Y)", "i(vsup_vdd)"], TABLE, binary)
    vectors = read(path)
    assert list(vectors) == ["time", "v(y)", "i(vsup_vdd)"]
    assert vector(vectors, "V(y)")[1] == pytest.approx(0.3)
    assert vectors["i(vsup_vdd)"][2] == pytest.approx(3e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing ngspice output"):
        read(tmp_path / "absent.raw")


def test_truncated_binary_fails(tmp_path):
    path = write_raw(tmp_path / "point.raw", ["time", "v(y)", "i(vsup_vdd)"], TABLE)
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(RawError, match="bytes of data"):
        read(path)


def test_committed_ascii_case_reads(cases):
    vectors = read(cases / "raw" / "good_ascii.raw")
    assert [vectors[name][1] for name in vectors] == pytest.approx([1e-10, 0.3, 2e-9])


@pytest.mark.parametrize("name, point", [
    ("wrong_point_index", 1),
    ("short_row", 2),
    ("unreadable_number", 1),
])
def test_garbled_ascii_values_fail(cases, name, point):
    path = cases / "raw" / f"{name}.raw"
    assert path.is_file()
    with pytest.raises(RawError, match=f"garbled value table near point {point}$"):
        read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"this is not a raw file\n\x00\x01")
    with pytest.raises(RawError):
        read(path)


def test_missing_vector_fails(tmp_path):
    vectors = read(write_raw(tmp_path / "point.raw", ["time", "v(y)"], [[0.0, 0.1], [1.0, 0.2]]))
    with pytest.raises(RawError, match="no vector"):
        vector(vectors, "v(a)")
