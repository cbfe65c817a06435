import pytest

from benches.flow import FlowError, derate_percent, route_violations, worst_slack
from benches.logic import BenchError, read_figures


# logic bench figures

def test_read_figures_known_answer():
    text = "settled: vin 0.2500 V, count 3072\nfailures = 0\nchecks = 8\n"
    assert read_figures(text, ("failures", "checks")) == {"failures": 0, "checks": 8}


def test_read_figures_ignores_other_names():
    text = "samples = 44309\nunknown_outputs = 3\n"
    assert read_figures(text, ("unknown_outputs",)) == {"unknown_outputs": 3}


def test_read_figures_refuses_missing_figure():
    with pytest.raises(BenchError):
        read_figures("failures = 0\n", ("failures", "checks"))


def test_read_figures_refuses_garbled_value():
    with pytest.raises(BenchError):
        read_figures("failures = x\nchecks = 8\n", ("failures", "checks"))
    with pytest.raises(BenchError):
        read_figures("failures = 1.5\nchecks = 8\n", ("failures", "checks"))


def test_read_figures_refuses_a_figure_printed_twice():
    with pytest.raises(BenchError):
        read_figures("failures = 0\nfailures = 2\nchecks = 8\n", ("failures", "checks"))


# detailed-route log

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 143.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_takes_the_last_count():
    assert route_violations(ROUTE_LOG) == 7
    rising = ROUTE_LOG.replace("= 143.", "= 2.").replace("= 7.", "= 143.")
    assert route_violations(rising) == 143


def test_route_violations_refuses_unfinished_or_garbled_log():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n"
                         "[INFO DRT-0199]   Number of violations = many.\n")


# sta report

STA_REPORT = """Found 3 unannotated drivers.
derate late cell 1.050000 net 1.050000
derate early cell 0.950000 net 0.950000
worst slack max 28.3232
worst slack min 0.4340
tns max 0.0000
"""


def test_worst_slack_known_answer():
    assert worst_slack(STA_REPORT, "max") == 28.3232
    assert worst_slack(STA_REPORT, "min") == 0.434


def test_worst_slack_reads_negative_slack():
    report = STA_REPORT.replace("worst slack min 0.4340", "worst slack min -0.0210")
    assert worst_slack(report, "min") == -0.021


def test_worst_slack_refuses_missing_or_garbled_value():
    with pytest.raises(FlowError):
        worst_slack(STA_REPORT.replace("worst slack max 28.3232\n", ""), "max")
    with pytest.raises(FlowError):
        worst_slack(STA_REPORT.replace("28.3232", "INF"), "max")


def test_derate_percent_known_answer():
    assert derate_percent(STA_REPORT) == pytest.approx(5.0)


def test_derate_percent_takes_the_smallest_in_both_orders():
    cells_short = STA_REPORT.replace("late cell 1.050000 net 1.050000",
                                     "late cell 1.020000 net 1.050000")
    nets_short = STA_REPORT.replace("early cell 0.950000 net 0.950000",
                                    "early cell 0.950000 net 0.970000")
    assert derate_percent(cells_short) == pytest.approx(2.0)
    assert derate_percent(nets_short) == pytest.approx(3.0)


def test_derate_percent_refuses_missing_corner_of_the_derate():
    with pytest.raises(FlowError):
        derate_percent(STA_REPORT.replace("derate early cell 0.950000 net 0.950000\n", ""))
    with pytest.raises(FlowError):
        derate_percent(STA_REPORT.replace("net 1.050000", "net none"))
