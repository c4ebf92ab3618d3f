import pytest

from hohvik.bist_bench import BenchError, figure


def test_figure_reads_one_value():
    text = "bist_bench.typical_ack0.judge pass: done 1\nfailures = 3\n"
    assert figure(text, "failures") == 3


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        figure("bist_bench.typical_ack0.judge pass: done 1\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(BenchError):
        figure("failures = 0\nfailures = 1\n", "failures")


def test_unparsed_value_fails():
    with pytest.raises(BenchError):
        figure("failures = x\n", "failures")
