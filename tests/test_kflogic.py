# ---------------------------------------------------------------------------
# test_kflogic.py  known-answer tests of the flow figures
# ---------------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import kflogic  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def section(check, corner, *rows):
    group = "max_delay/setup" if check == "setup" else "min_delay/hold"
    lines = [f"== {check} {corner}"]
    for endpoint, slack in rows:
        verdict = "MET" if slack >= 0 else "VIOLATED"
        lines += [f"{group} group clk", "", "    Required    Actual",
                  "Endpoint       Delay     Delay     Slack", "-" * 40,
                  f"{endpoint} (sky130_fd_sc_hd__dfrtp_1)   10.0000   {10.0 - slack:.4f}   {slack:.4f} ({verdict})", ""]
    return lines


def report(*sections):
    return "\n".join(line for part in sections for line in part) + "\n"


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------
def test_flow_report_known_answer():
    slacks = kflogic.corner_slacks((CASES / "logic_corners.rpt").read_text())
    assert slacks[("setup", "slow")] == pytest.approx(5.2706)
    assert slacks[("hold", "slow")] == pytest.approx(0.5626)
    assert slacks[("setup", "fast")] == pytest.approx(8.2004)
    assert slacks[("hold", "fast")] == pytest.approx(0.0990)
    worst = kflogic.worst_slacks(slacks, ["slow", "fast"])
    assert worst == pytest.approx({"setup": 5.2706, "hold": 0.0990})


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_either_order(order):
    values = {"slow": (3.25, 0.40), "fast": (7.5, -0.02)}
    parts = []
    for corner in order:
        setup, hold = values[corner]
        parts += [section("setup", corner, ("a/D", setup + 1.0), ("b/D", setup)),
                  section("hold", corner, ("a/D", hold), ("b/D", hold + 0.3))]
    slacks = kflogic.corner_slacks(report(*parts))
    for corners in (["slow", "fast"], ["fast", "slow"]):
        assert kflogic.worst_slacks(slacks, corners) == pytest.approx({"setup": 3.25, "hold": -0.02})


def test_endpoint_name_on_its_own_line():
    text = "\n".join(["== setup slow", "max_delay/setup group clk",
                      "very_long_register_name_q[3]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)",
                      "  500.8400    4.7800  496.0600 (MET)",
                      "== hold slow", "min_delay/hold group clk",
                      "r/D (sky130_fd_sc_hd__dfrtp_1)  0.5000  0.6000  0.1000 (MET)"])
    assert kflogic.corner_slacks(text) == pytest.approx({("setup", "slow"): 496.06, ("hold", "slow"): 0.1})


def test_garbled_line_fails():
    text = (CASES / "logic_corners.rpt").read_text().replace("497.6365 (MET)", "497.6365 (M")
    with pytest.raises(kflogic.FlowError, match="not understood"):
        kflogic.corner_slacks(text)


def test_verdict_against_sign_fails():
    text = report(section("setup", "slow", ("a/D", 1.0))).replace("(MET)", "(VIOLATED)")
    with pytest.raises(kflogic.FlowError, match="disagree"):
        kflogic.corner_slacks(text)


def test_section_without_slack_fails():
    text = report(section("setup", "slow", ("a/D", 1.0))) + "== hold slow\nNo paths found.\n"
    with pytest.raises(kflogic.FlowError):
        kflogic.corner_slacks(text)


def test_missing_corner_fails():
    slacks = kflogic.corner_slacks(report(section("setup", "slow", ("a/D", 1.0)),
                                          section("hold", "slow", ("a/D", 0.2))))
    with pytest.raises(kflogic.FlowError, match="fast"):
        kflogic.worst_slacks(slacks, ["slow", "fast"])


def test_empty_report_fails():
    with pytest.raises(kflogic.FlowError):
        kflogic.corner_slacks("")


# ---------------------------------------------------------------------------
# Violation counts
# ---------------------------------------------------------------------------
def metrics(**changes):
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    final = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
             "finish__timing__drv__max_fanout": 0}
    for key, value in changes.items():
        (route if key.startswith("detailedroute") else final)[key] = value
    return {"5_2_route.json": route, "6_report.json": final}


def test_violations_known_answer():
    assert kflogic.violation_count(metrics()) == 0
    assert kflogic.violation_count(metrics(detailedroute__route__drc_errors=3,
                                           finish__timing__drv__max_slew=2)) == 5


@pytest.mark.parametrize("value", [None, "0", 1.5, -1, True])
def test_violation_count_not_a_count_fails(value):
    with pytest.raises(kflogic.FlowError):
        kflogic.violation_count(metrics(finish__timing__drv__max_cap=value))


def test_missing_metrics_file_fails():
    with pytest.raises(kflogic.FlowError, match="6_report"):
        kflogic.violation_count({"5_2_route.json": metrics()["5_2_route.json"]})


def test_command_reads_a_flow_tree(tmp_path, capsys):
    reports = tmp_path / "reports" / "sky130hd" / "kf_cal" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "kf_cal" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text((CASES / "logic_corners.rpt").read_text())
    for name, values in metrics(detailedroute__route__drc_errors=2).items():
        (logs / name).write_text(json.dumps(values))
    assert kflogic.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["violations = 2", "setup_slack_ns = 5.2706",
                                                       "hold_slack_ns = 0.0990"]
    (logs / "6_report.json").write_text("{")
    assert kflogic.main([str(tmp_path)]) == 1
