# Sequencer bench runner tests

import shutil
from pathlib import Path

import pytest

from amux import MeasureError
from amux.seqbench import CHECK_NAMES, RESET_BENCH, RTL_SOURCES, main, parse_bench, parse_reset, simulate

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def replace(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_bench_known_answer():
    result = parse_bench(case("seq_bench_misses.log"))
    print(f"failures {result.failures}, checks {result.checks}, misses {result.misses}")
    assert result.failures == 3
    assert result.checks == 1775
    assert result.samples == 96
    assert result.tracks == 50
    assert result.failed["one_select"] == 1
    assert result.failed["select_gap"] == 2
    assert result.runs["select_gap"] == 35
    assert sum(result.failed.values()) == 3
    assert [miss.check for miss in result.misses] == ["one_select", "select_gap", "select_gap"]
    assert [miss.time_ns for miss in result.misses] == [1090.001, 1090.001, 1110.001]
    assert result.misses[2].text == "sel 0011 to 0010 with no all-zero gap"


def test_bench_clean_run():
    result = parse_bench(case("seq_bench_clean.log"))
    assert result.failures == 0
    assert result.misses == []
    assert set(result.runs) == set(CHECK_NAMES)


def test_bench_without_summary_fails():
    text = "\n".join(line for line in case("seq_bench_clean.log").splitlines() if not line.startswith("SUMMARY"))
    with pytest.raises(MeasureError, match="no summary"):
        parse_bench(text)
    with pytest.raises(MeasureError, match="empty"):
        parse_bench("")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("FAIL one_select at 1090.001 ns: sel 0011", "FAIL one_select at 1090.001 ns sel 0011", "cannot read"),
        ("CHECK stopped run 14 failed 0", "CHECK stopped run fourteen failed 0", "cannot read"),
        ("SUMMARY checks 1775 failures 3", "SUMMARY checks 1775 failures 2", "failures add up to 3"),
        ("SUMMARY checks 1775", "SUMMARY checks 1776", "checks add up to 1775"),
        ("CHECK one_select run 70 failed 1", "CHECK one_select run 70 failed 2", "failures add up"),
        ("CHECK held_value run 96 failed 0\n", "", "no result for held_value"),
        ("CHECK stopped run 14 failed 0", "CHECK stopped run 0 failed 0", "never ran"),
        ("CHECK stopped run 14", "CHECK stopper run 14", "no result for stopped"),
        ("CHECK reset_state run 5 failed 0", "CHECK reset_state run 5 failed 7", "failed 7 of 5"),
        ("samples 96", "samples 48", "48 samples against 96"),
        ("tracks 50", "tracks 0", "never tracked"),
        ("seq_bench: last scan and stop", "FATAL: benches/seq_bench.sv:400: stop", "simulator reported"),
    ],
)
def test_bench_garbled_output_fails(old, new, message):
    with pytest.raises(MeasureError, match=message):
        parse_bench(replace(case("seq_bench_misses.log"), old, new))


def test_bench_miss_lists_must_match_the_table():
    text = case("seq_bench_misses.log")
    with pytest.raises(MeasureError, match="select_gap lists 1 misses against 2"):
        parse_bench(replace(text, "FAIL select_gap at 1110.001 ns: sel 0011 to 0010 with no all-zero gap\n", ""))
    with pytest.raises(MeasureError, match="listed twice"):
        parse_bench(replace(text, "CHECK stopped run 14 failed 0", "CHECK stopped run 14 failed 0\nCHECK stopped run 14 failed 0"))
    with pytest.raises(MeasureError, match="follows the summary"):
        parse_bench(text + "FAIL one_select at 5200.000 ns: sel 1100\n")


def test_reset_known_answer():
    result = parse_reset(case("seq_reset_unknown.log"), "seq_reset")
    print(f"{result.points} probes, {result.unknown} unknown")
    assert result.points == 59
    assert result.unknown == 4
    assert len(result.lines) == 2
    assert "25.000 ns" in result.lines[0]


def test_reset_garbled_output_fails():
    text = case("seq_reset_unknown.log")
    with pytest.raises(MeasureError, match="no result"):
        parse_reset(replace(text, "RESET points 59 unknown 4\n", ""), "seq_reset")
    with pytest.raises(MeasureError, match="list 4 unknown bits, the result says 3"):
        parse_reset(replace(text, "unknown 4", "unknown 3"), "seq_reset")
    with pytest.raises(MeasureError, match="no output was probed"):
        parse_reset(replace(text, "points 59", "points 0"), "seq_reset")
    with pytest.raises(MeasureError, match="cannot read"):
        parse_reset(replace(text, "UNKNOWN 1 bits at 35.000 ns,", "UNKNOWN one bit at 35.000 ns,"), "seq_reset")
    with pytest.raises(MeasureError, match="empty"):
        parse_reset("\n", "seq_reset")


def test_bench_without_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = main(["bench", "--model", str(tmp_path / "absent.sv"), "--work", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "absent.sv is missing" in error


def test_reset_on_the_rtl(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    monkeypatch.chdir(ROOT)
    text = simulate([RESET_BENCH, *RTL_SOURCES], "seq_reset", tmp_path, "seq_reset_rtl")
    result = parse_reset(text, "seq_reset")
    print(f"RTL: {result.points} probes, {result.unknown} unknown")
    assert result.points > 50
    assert result.unknown == 0
