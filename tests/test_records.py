# Model record reader tests

import numpy as np
import pytest

from amux import MeasureError, held_samples
from amux.records import read_events, read_table, write_csv

VDD = 1.8


def write_events(path, rows):
    path.write_text("time_ns hold_v trk_req\n" + "".join(f"{t} {v} {r}\n" for t, v, r in rows))
    return path


def test_events_give_the_held_values(tmp_path):
    # Two samples, 1.2 and 0.6 V, each shown 6.9 ns after trk_req falls
    rows = [(0, 1.8, 0), (50, 1.8, 1), (90, 1.8, 0), (96.9, 1.2, 0), (150, 1.2, 1), (151.2, 1.8, 1),
            (190, 1.8, 0), (196.9, 0.6, 0), (250, 0.6, 1), (251.2, 1.8, 1), (290, 1.8, 0)]
    waveform = read_events(write_events(tmp_path / "events.txt", rows), VDD)
    samples = held_samples(waveform.time, waveform.hold, waveform.trk_req, VDD)
    print(samples)
    assert samples.values == pytest.approx([1.2, 0.6], abs=1e-12)
    assert samples.instants == pytest.approx([148e-9, 248e-9], abs=1e-12)


def test_last_line_of_an_instant_wins(tmp_path):
    rows = [(0, 1.8, 0), (10, 1.0, 0), (10, 0.5, 0), (20, 0.5, 1)]
    waveform = read_events(write_events(tmp_path / "events.txt", rows), VDD)
    assert waveform.hold[np.searchsorted(waveform.time, 15e-9)] == 0.5
    assert waveform.trk_req[-1] == VDD


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty record"),
        ("time hold trk\n0 1.8 0\n", "header"),
        ("time_ns hold_v trk_req\n", "no rows"),
        ("time_ns hold_v trk_req\n0 1.8\n", "2 fields"),
        ("time_ns hold_v trk_req\n0 x 0\n", "unparsed"),
        ("time_ns hold_v trk_req\n0 1.8 0\n5 1.8 2\n", "neither 0 nor 1"),
        ("time_ns hold_v trk_req\n5 1.8 0\n1 1.8 1\n", "backwards"),
        ("time_ns hold_v trk_req\n0 nan 0\n1 1.8 1\n", "non-finite"),
    ],
)
def test_garbled_events_fail(tmp_path, text, message):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_events(path, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        read_table(tmp_path / "absent.txt", ("a",))


def test_csv_writer(tmp_path):
    write_csv(tmp_path / "out.csv", ("bin", "level_dbc"), [(1, -80.123456789012), (2, 0.5)])
    assert (tmp_path / "out.csv").read_text().splitlines() == ["bin,level_dbc", "1,-80.1234568", "2,0.5"]
