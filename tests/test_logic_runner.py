# Figure parsing of the test-mode bench runner

import pytest

from benches.logic import RunError, figure_value


def test_single_figure_after_progress_lines():
    lines = ["logic_tb: start-up around the model", "  re-enable: count 86 of 86 expected", "failures = 0"]
    assert figure_value(lines, "failures") == 0


def test_count_kept_as_printed():
    assert figure_value(["unknown_outputs = 12"], "unknown_outputs") == 12


def test_missing_figure_means_the_bench_stopped_early():
    with pytest.raises(RunError, match="did not reach its end"):
        figure_value(["logic_tb: power-up with EN low"], "failures")


def test_repeated_figure_is_refused():
    with pytest.raises(RunError, match="2 'failures' lines"):
        figure_value(["failures = 0", "failures = 0"], "failures")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_unreadable_value_is_refused(value):
    with pytest.raises(RunError, match="unreadable"):
        figure_value([f"failures = {value}"], "failures")


def test_other_figure_line_is_refused():
    # A stray figure line would reach signoff as a figure of its own
    with pytest.raises(RunError, match="unexpected figure line"):
        figure_value(["count = 86", "failures = 0"], "failures")
