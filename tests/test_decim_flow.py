import shutil

import pytest

import decim_flow


@pytest.fixture
def reports(tests_dir, tmp_path):
    """A writable copy of the typed-in reports of a clean run."""
    folder = tmp_path / "reports"
    shutil.copytree(tests_dir / "cases" / "decim_flow", folder)
    return folder


def printed_figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer(reports, capsys):
    assert decim_flow.main(["--reports", str(reports)]) == 0
    assert printed_figures(capsys.readouterr().out) == {
        "setup_slack_ns": "77.5038", "hold_slack_ns": "0.1266", "route_violations": "0"}


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_of_each_kind_in_both_orders(reports, order):
    # setup is worst at the slow corner and hold at the fast one
    replace(reports / "timing_slow.txt", "worst slack max 77.5267", "worst slack max 5.2500")
    logs = {corner: (reports / f"timing_{corner}.txt").read_text() for corner in order}
    result = decim_flow.figures(logs, reports / "5_route_drc.rpt", reports / "5_2_route.txt")
    assert result == {"setup_slack_ns": 5.25, "hold_slack_ns": 0.1266, "route_violations": 0}


def test_negative_slack_keeps_its_sign():
    assert decim_flow.worst_slack("worst slack min -0.0420\n", "min") == pytest.approx(-0.042)
    assert decim_flow.worst_slack("worst slack max -1.5e-02\n", "max") == pytest.approx(-0.015)


@pytest.mark.parametrize("line", [
    "worst slack max INF", "worst slack max abc", "worst slack max 1.2.3", "worst slack max", "worst slack max 3 ns"])
def test_garbled_slack_fails(line):
    with pytest.raises(decim_flow.FlowError):
        decim_flow.worst_slack(f"check_setup end\n{line}\n", "max")


def test_missing_and_repeated_slack_fail():
    with pytest.raises(decim_flow.FlowError):
        decim_flow.worst_slack("worst slack min 0.1\n", "max")
    with pytest.raises(decim_flow.FlowError):
        decim_flow.worst_slack("worst slack max 0.1\nworst slack max 0.2\n", "max")


def test_garbled_slack_gives_no_figure(reports, capsys):
    replace(reports / "timing_fast.txt", "worst slack min 0.1266", "worst slack min nan")
    assert decim_flow.main(["--reports", str(reports)]) != 0
    assert printed_figures(capsys.readouterr().out) == {"setup_slack_ns": "77.5038", "route_violations": "0"}


def test_unfinished_timing_run_gives_no_slack(reports, capsys):
    replace(reports / "timing_slow.txt", "timing done\n", "")
    assert decim_flow.main(["--reports", str(reports)]) != 0
    assert printed_figures(capsys.readouterr().out) == {"route_violations": "0"}


def test_unclocked_registers_give_no_slack(reports, capsys):
    replace(reports / "timing_fast.txt", "check_setup begin\n",
            "check_setup begin\nWarning: There are 3 unclocked register/latch pins.\n")
    assert decim_flow.main(["--reports", str(reports)]) != 0
    assert printed_figures(capsys.readouterr().out) == {"route_violations": "0"}


def test_missing_timing_log_gives_no_figure(reports, capsys):
    (reports / "timing_slow.txt").unlink()
    assert decim_flow.main(["--reports", str(reports)]) != 0
    assert printed_figures(capsys.readouterr().out) == {}


def test_route_violations_counted(tests_dir):
    cases = tests_dir / "cases"
    report = (cases / "decim_route_drc.rpt").read_text()
    assert decim_flow.route_violations(report, (cases / "decim_route.txt").read_text()) == 3


def test_route_report_and_log_must_agree(tests_dir):
    report = (tests_dir / "cases" / "decim_route_drc.rpt").read_text()
    with pytest.raises(decim_flow.FlowError):
        decim_flow.route_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(decim_flow.FlowError):
        decim_flow.route_violations(report, "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_report_fails(tests_dir):
    report = (tests_dir / "cases" / "decim_route_drc.rpt").read_text() + "3 more violations\n"
    with pytest.raises(decim_flow.FlowError):
        decim_flow.route_violations(report, "Number of violations = 3.\n")


def test_missing_route_report_gives_no_figure(reports, capsys):
    (reports / "5_route_drc.rpt").unlink()
    assert decim_flow.main(["--reports", str(reports)]) != 0
    assert printed_figures(capsys.readouterr().out) == {"setup_slack_ns": "77.5038", "hold_slack_ns": "0.1266"}
