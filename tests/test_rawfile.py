# Raw file reader tests

import numpy as np
import pytest

from amux import RawFileError, read_raw

STEP_TIME = 1.001e-9
TAU = 1e-9
RESISTANCE = 1e3


def rc_answer(vectors):
    time = vectors["time"]
    after = time > STEP_TIME
    expected = 1 - np.exp(-(time[after] - STEP_TIME) / TAU)
    return vectors["v(b)"][after], expected


def write_variant(folder, source, name, edit):
    data = (folder / source).read_bytes()
    target = folder / name
    target.write_bytes(edit(data))
    return target


def ascii_lines(folder):
    return (folder / "rc_ascii.raw").read_text().split("\n")


def test_binary_and_ascii_agree(rc_runs):
    binary = read_raw(rc_runs / "rc_binary.raw")
    text = read_raw(rc_runs / "rc_ascii.raw")
    print(f"binary {len(binary['time'])} points, ascii {len(text['time'])} points")
    assert list(binary) == ["time", "v(a)", "v(b)", "i(va)"]
    assert list(text) == list(binary)
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-18)


def test_rc_known_answer(rc_runs):
    vectors = read_raw(rc_runs / "rc_binary.raw")
    measured, expected = rc_answer(vectors)
    print(f"largest error against 1 - exp(-t/tau): {np.max(np.abs(measured - expected)):.2e} V")
    assert np.max(np.abs(measured - expected)) < 2e-3
    assert vectors["v(a)"][-1] == pytest.approx(1.0)

    # Check the source current sign
    current = vectors["i(va)"][-1]
    assert current == pytest.approx(-(1 - vectors["v(b)"][-1]) / RESISTANCE, rel=1e-6)
    assert current < 0


def test_batch_file_picks_transient_plot(rc_runs):
    vectors = read_raw(rc_runs / "rc_batch.raw")
    print(f"batch raw file: {len(vectors['time'])} transient points")
    assert len(vectors["time"]) > 100
    measured, expected = rc_answer(vectors)
    assert np.max(np.abs(measured - expected)) < 2e-3


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_truncated_binary_raises(rc_runs):
    path = write_variant(rc_runs, "rc_binary.raw", "cut.raw", lambda data: data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_trailing_garbage_raises(rc_runs):
    path = write_variant(rc_runs, "rc_binary.raw", "tail.raw", lambda data: data + b"garbage\n")
    with pytest.raises(RawFileError, match="Title"):
        read_raw(path)


def test_complex_and_unknown_flags_raise(rc_runs):
    path = write_variant(
        rc_runs, "rc_binary.raw", "complex.raw", lambda data: data.replace(b"Flags: real", b"Flags: complex", 1)
    )
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)
    path = write_variant(
        rc_runs, "rc_binary.raw", "odd.raw", lambda data: data.replace(b"Flags: real", b"Flags: real odd", 1)
    )
    with pytest.raises(RawFileError, match="unknown flags"):
        read_raw(path)


def test_no_points_raises(rc_runs):
    def empty(data):
        header, _, _ = data.partition(b"Binary:\n")
        lines = [b"No. Points: 0" if line.startswith(b"No. Points:") else line for line in header.split(b"\n")]
        return b"\n".join(lines) + b"Binary:\n"

    path = write_variant(rc_runs, "rc_binary.raw", "nopoints.raw", empty)
    with pytest.raises(RawFileError, match="no points"):
        read_raw(path)


def test_operating_point_only_raises(rc_runs):
    def first_plot(data):
        second = data.index(b"Title:", 1)
        return data[:second]

    path = write_variant(rc_runs, "rc_batch.raw", "op.raw", first_plot)
    with pytest.raises(RawFileError, match="no transient"):
        read_raw(path)


def test_garbled_ascii_value_raises(rc_runs):
    lines = ascii_lines(rc_runs)
    start = lines.index("Values:")
    lines[start + 3] = "\t0.0000e+00x"
    (rc_runs / "garbled.raw").write_text("\n".join(lines))
    with pytest.raises(RawFileError, match="unparsed"):
        read_raw(rc_runs / "garbled.raw")


def test_truncated_ascii_raises(rc_runs):
    lines = ascii_lines(rc_runs)
    (rc_runs / "short.raw").write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(rc_runs / "short.raw")


def test_nan_value_raises(rc_runs):
    lines = ascii_lines(rc_runs)
    start = lines.index("Values:")
    lines[start + 12] = "\tnan"
    (rc_runs / "nan.raw").write_text("\n".join(lines))
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(rc_runs / "nan.raw")


def test_non_monotonic_time_raises(rc_runs):
    lines = ascii_lines(rc_runs)
    start = lines.index("Values:")

    # Swap the times of points 5 and 6
    fifth = start + 1 + 5 * 5
    sixth = start + 1 + 6 * 5
    assert lines[fifth].split()[0] == "5" and lines[sixth].split()[0] == "6"
    time_five = lines[fifth].split()[1]
    time_six = lines[sixth].split()[1]
    lines[fifth] = f" 5\t{time_six}"
    lines[sixth] = f" 6\t{time_five}"
    (rc_runs / "backwards.raw").write_text("\n".join(lines))
    with pytest.raises(RawFileError, match="not strictly increasing"):
        read_raw(rc_runs / "backwards.raw")


def test_unknown_header_line_raises(rc_runs):
    path = write_variant(
        rc_runs, "rc_binary.raw", "header.raw", lambda data: data.replace(b"Plotname:", b"Plotnome:", 1)
    )
    with pytest.raises(RawFileError, match="unknown header"):
        read_raw(path)


# Vectors by bare name
def test_vectors_by_bare_name(rc_runs):
    from amux.rawfile import read_vectors

    vectors = read_vectors(rc_runs / "rc_binary.raw", ("time", "b", "va"))
    raw = read_raw(rc_runs / "rc_binary.raw")
    assert np.array_equal(vectors["b"], raw["v(b)"])
    assert np.array_equal(vectors["va"], raw["i(va)"])
    assert not np.array_equal(vectors["b"], raw["v(a)"])


def test_vectors_missing_name_fails(rc_runs):
    from amux.rawfile import read_vectors

    with pytest.raises(RawFileError, match="rc_binary.raw lacks c, vb"):
        read_vectors(rc_runs / "rc_binary.raw", ("time", "c", "vb"))
