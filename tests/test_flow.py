import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_worst_slack_over_corners():
    assert flow.parse_slack(case("flow_slack.rpt")) == (44.4229, 0.0976)
    assert flow.parse_slack(case("flow_slack_swapped.rpt")) == (-0.125, -0.042)


@pytest.mark.parametrize("name", ["flow_slack.rpt", "flow_slack_swapped.rpt"])
def test_corner_order_does_not_matter(name):
    lines = case(name).splitlines()
    assert flow.parse_slack("\n".join(reversed(lines))) == flow.parse_slack(case(name))


@pytest.mark.parametrize("text", [
    case("flow_slack_garbled.rpt"),
    "",
    "slow setup_ns 1.0 hold_ns 0.2\n",
    "slow setup_ns 1.0 hold_ns 0.2\nslow setup_ns 2.0 hold_ns 0.3\nfast setup_ns 1.0 hold_ns 0.2\n",
    "slow setup_ns 1.0 hold_ns 0.2\ntypical setup_ns 1.0 hold_ns 0.2\n",
    "slow setup_ns 1.0 hold_ns 0.2\nfast setup_ns 1e+30 hold_ns 0.2\n",
    "slow setup_ns 1.0 hold_ns 0.2\nfast setup_ns 1.0 hold_ns 0.2\nworst slack 0.2\n",
    "slow setup_ns 1.0 hold_ns 0.2\nfast setup_ns 1.0\n",
])
def test_bad_slack_reports(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_route_violations():
    assert flow.count_drc(case("flow_route_drc.rpt")) == 2
    assert flow.count_drc("") == 0
    assert flow.parse_route_metrics(case("flow_route.json")) == (2, 1)
    assert flow.route_violations(case("flow_route.json"), case("flow_route_drc.rpt")) == 3


@pytest.mark.parametrize("metrics, report", [
    (case("flow_route.json"), ""),
    ('{"detailedroute__route__drc_errors": 0}', ""),
    ('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": "0"}', ""),
    ('{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}', ""),
    ('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0', ""),
    ('[0, 0]', ""),
    ('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}',
     "[ERROR DRT-0073] No access point\n"),
])
def test_bad_route_reports(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, report)


def test_idle_power_total():
    assert flow.parse_power(case("flow_idle_power.rpt")) == pytest.approx(2.21963e-6)


@pytest.mark.parametrize("text", [
    "",
    case("flow_idle_power.rpt").replace("Total  ", "Sum    "),
    case("flow_idle_power.rpt") + case("flow_idle_power.rpt"),
    case("flow_idle_power.rpt").replace("2.21963e-06", "2.21963e-04"),
    case("flow_idle_power.rpt").replace("2.21963e-06", "nan"),
    case("flow_idle_power.rpt").replace("1.93420e-09", "-1.93420e-09"),
])
def test_bad_power_reports(text):
    with pytest.raises(flow.FlowError):
        flow.parse_power(text)


def reports_folder(work):
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack_swapped.rpt", reports / "corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_idle_power.rpt", reports / "idle_power.rpt")
    return reports, logs


def test_reports_give_four_figures(tmp_path, capsys):
    reports_folder(tmp_path)
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = -0.1250",
        "hold_slack_ns = -0.0420",
        "idle_current_ua = 1.2331",
    ]
    assert flow.main(["--work", str(tmp_path), "--reports-only", "--strict"]) == 1


@pytest.mark.parametrize("missing", ["corner_slack.rpt", "5_route_drc.rpt", "5_2_route.json", "idle_power.rpt"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    reports, logs = reports_folder(tmp_path)
    for folder in (reports, logs):
        if (folder / missing).exists():
            (folder / missing).unlink()
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 2
    assert " = " not in capsys.readouterr().out


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_home = tmp_path / "orfs"
    fake_home.mkdir()
    (fake_home / "Makefile").write_text("all:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(fake_home))
    assert flow.main(["--work", str(tmp_path / "work")]) == 2
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "the flow exited with" in captured.err
