"""Summary lines of the sequencer benches"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path("tests/cases")

spec = importlib.util.spec_from_file_location("seq", "tb/seq.py")
seq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq)


def read(name, needed=seq.GAIN_LINE):
    return seq.read_summary((CASES / name).read_text(), needed)


def test_clean_run_reads_zero():
    assert read("seq_clean.log") == 0


def test_count_comes_from_the_summary():
    assert read("seq_violations.log") == 12


def test_reset_run_reads_its_count():
    assert read("seq_reset.log", seq.RESET_LINE) == 2


def test_missing_summary_fails():
    with pytest.raises(seq.BenchError, match="summary"):
        read("seq_no_summary.log")


def test_garbled_count_fails():
    with pytest.raises(seq.BenchError, match="unreadable"):
        read("seq_garbled.log")


def test_missing_gain_line_fails():
    with pytest.raises(seq.BenchError, match="IF gain"):
        read("seq_no_gain.log")


def test_wrong_bench_fails():
    with pytest.raises(seq.BenchError):
        read("seq_clean.log", seq.RESET_LINE)


def test_two_summaries_fail():
    text = (CASES / "seq_clean.log").read_text() + "failures = 0\n"
    with pytest.raises(seq.BenchError, match="2 summary lines"):
        seq.read_summary(text, seq.GAIN_LINE)
