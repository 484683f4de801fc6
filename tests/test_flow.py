"""Known answers for the flow bench's reading of the OpenROAD flow's reports."""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def slack_report(path, values):
    """A corner report with one path group, from {(corner, check): slack}."""
    sections = [f"corner {corner} {check}\nGroup Slack\n-----\ntclk {value}\n" for (corner, check), value in values.items()]
    path.write_text("\n".join(sections))
    return path


def work_folder(tmp_path, route_errors=2, antenna_nets=1, drv=(1, 0, 0), setup_ws=14.0422, hold_ws=-0.0312):
    """A flow run's reports and metrics, laid out as the flow leaves them."""
    reports, logs = tmp_path / "reports" / flow.STAGES, tmp_path / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route_errors,
                                                     "detailedroute__antenna__violating__nets": antenna_nets}))
    finish = {f"finish__timing__drv__{name}": count for name, count in zip(("max_slew", "max_cap", "max_fanout"), drv)}
    finish |= {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}
    (logs / "6_report.json").write_text(json.dumps(finish))
    return tmp_path


def test_route_violations_counted():
    assert flow.route_violations(CASES / "flow_route_drc.rpt") == 2


def test_clean_route_report_is_zero(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert flow.route_violations(tmp_path / "drc.rpt") == 0


def test_route_report_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        flow.route_violations(tmp_path / "absent.rpt")
    (tmp_path / "cut.rpt").write_text("violation type: Short\n\tsrcs: net:_12_ net:_17_\n")
    with pytest.raises(MeasureError):
        flow.route_violations(tmp_path / "cut.rpt")
    (tmp_path / "other.rpt").write_text("Segmentation fault\n")
    with pytest.raises(MeasureError):
        flow.route_violations(tmp_path / "other.rpt")


def test_klayout_markers_split_from_density():
    assert flow.klayout_items(CASES / "flow_drc.lyrdb") == (2, 2)


def test_klayout_database_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        flow.klayout_items(tmp_path / "absent.lyrdb")
    (tmp_path / "cut.lyrdb").write_text((CASES / "flow_drc.lyrdb").read_text()[:600])
    with pytest.raises(MeasureError):
        flow.klayout_items(tmp_path / "cut.lyrdb")
    unknown = (CASES / "flow_drc.lyrdb").read_text().replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1)
    (tmp_path / "unknown.lyrdb").write_text(unknown)
    with pytest.raises(MeasureError):
        flow.klayout_items(tmp_path / "unknown.lyrdb")


def test_corner_slacks_take_the_worst_group():
    slacks = flow.corner_slacks(CASES / "flow_corner_slack.rpt")
    assert slacks["slow", "setup"] == pytest.approx(14.0422)
    assert slacks["fast", "setup"] == pytest.approx(14.49)
    assert slacks["slow", "hold"] == pytest.approx(0.4271)
    assert slacks["fast", "hold"] == pytest.approx(-0.0312)


@pytest.mark.parametrize("slow, fast", [(0.3, 0.8), (0.8, 0.3), (-0.2, 0.1), (0.1, -0.2)])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    values = {("slow", "setup"): slow, ("fast", "setup"): fast, ("slow", "hold"): fast, ("fast", "hold"): slow}
    slacks = flow.corner_slacks(slack_report(tmp_path / "slack.rpt", values))
    assert flow.worst(slacks, "setup") == (("slow", slow) if slow < fast else ("fast", fast))
    assert flow.worst(slacks, "hold") == (("fast", slow) if slow < fast else ("slow", fast))


def test_corner_report_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        flow.corner_slacks(tmp_path / "absent.rpt")
    text = (CASES / "flow_corner_slack.rpt").read_text()
    (tmp_path / "short.rpt").write_text(text.split("corner fast hold")[0])
    with pytest.raises(MeasureError):
        flow.corner_slacks(tmp_path / "short.rpt")
    (tmp_path / "empty.rpt").write_text(text.replace("tclk                                    0.1448", "No paths found.")
                                        .replace("asynchronous                           -0.0312", ""))
    with pytest.raises(MeasureError):
        flow.corner_slacks(tmp_path / "empty.rpt")
    (tmp_path / "garbled.rpt").write_text(text.replace("14.0422", "14,0422"))
    with pytest.raises(MeasureError):
        flow.corner_slacks(tmp_path / "garbled.rpt")


def test_figures_add_every_violation(tmp_path):
    found = flow.figures(work_folder(tmp_path))
    assert (found["route_drc"], found["antenna_nets"], found["klayout_drc"], found["electrical_drv"]) == (2, 1, 2, 1)
    assert found["violations"] == 6
    assert found["density_markers"] == 2
    assert found["setup_slack_ns"] == pytest.approx(14.0422)
    assert found["hold_slack_ns"] == pytest.approx(-0.0312)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.4271)


def test_figures_refuse_disagreeing_reports(tmp_path):
    with pytest.raises(MeasureError):
        flow.figures(work_folder(tmp_path / "route", route_errors=3))
    with pytest.raises(MeasureError):
        flow.figures(work_folder(tmp_path / "slack", setup_ws=14.49))


def test_figures_need_every_report(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.STAGES / "6_drc.lyrdb").unlink()
    with pytest.raises(MeasureError):
        flow.figures(work)
    work = work_folder(tmp_path / "metrics")
    (work / "logs" / flow.STAGES / "6_report.json").write_text('{"finish__timing__setup__ws": 14.0422}')
    with pytest.raises(MeasureError):
        flow.figures(work)
