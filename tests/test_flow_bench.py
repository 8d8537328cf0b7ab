import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from flow_bench import LOGS, REPORTS, FlowError, figures, net_load, route_violations, slacks  # noqa: E402

TIMING = (CASES / "flow_timing.txt").read_text()


def flow_folder(tmp_path, timing=TIMING, drc="", violations=0):
    (tmp_path / LOGS).mkdir(parents=True)
    (tmp_path / REPORTS).mkdir(parents=True)
    (tmp_path / "timing.txt").write_text(timing)
    (tmp_path / REPORTS / "5_route_drc.rpt").write_text(drc)
    metrics = json.loads((CASES / "flow_route_clean.json").read_text())
    metrics["detailedroute__route__drc_errors"] = violations
    (tmp_path / LOGS / "5_2_route.json").write_text(json.dumps(metrics))
    return tmp_path


def test_clean_flow(tmp_path):
    result = figures(flow_folder(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.2715)
    assert result["hold_slack_ns"] == pytest.approx(0.1177)
    assert result["divclk_pin_ff"] == pytest.approx(3.6)
    assert result["divclk_wire_ff"] == pytest.approx(4.8)


def test_worst_corner_either_order():
    swapped = TIMING.replace("slow =", "corner =").replace("fast =", "slow =").replace("corner =", "fast =")
    for text in (TIMING, swapped):
        found = slacks(text)
        assert min(found[("setup", corner)] for corner in ("slow", "fast")) == pytest.approx(0.2715)
        assert min(found[("hold", corner)] for corner in ("slow", "fast")) == pytest.approx(0.1177)


def test_negative_slack():
    found = slacks(TIMING.replace("hold_slack_ns fast = 0.1177", "hold_slack_ns fast = -0.0420"))
    assert found[("hold", "fast")] == pytest.approx(-0.042)


def test_violations_counted(tmp_path):
    drc = (CASES / "flow_drc_two.rpt").read_text()
    folder = flow_folder(tmp_path, drc=drc, violations=2)
    assert route_violations(folder / REPORTS / "5_route_drc.rpt", folder / LOGS / "5_2_route.json") == 2
    assert figures(folder)["route_violations"] == 2


def test_violations_disagree(tmp_path):
    with pytest.raises(FlowError):
        figures(flow_folder(tmp_path, drc=(CASES / "flow_drc_two.rpt").read_text(), violations=0))


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("hold_slack_ns fast = 0.1177\n", ""),
    TIMING.replace("setup_slack_ns slow = 0.2715", "setup_slack_ns slow = INF"),
    TIMING + "setup_slack_ns slow = 0.3000\n",
])
def test_garbled_slack(text):
    with pytest.raises(FlowError):
        slacks(text)


@pytest.mark.parametrize("text", [
    TIMING.split("Net divclk")[0],
    TIMING.replace(" Wire capacitance: 0.0048\n", ""),
    TIMING.replace("Net divclk", "Net tclk"),
])
def test_garbled_net(text):
    with pytest.raises(FlowError):
        net_load(text)


@pytest.mark.parametrize("part", ["timing.txt", REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.json"])
def test_missing_report(tmp_path, part):
    folder = flow_folder(tmp_path)
    (folder / part).unlink()
    with pytest.raises(FlowError):
        figures(folder)


@pytest.mark.parametrize("metrics", ["{", "{}", '{"detailedroute__route__drc_errors": "0"}', "[]"])
def test_garbled_metrics(tmp_path, metrics):
    folder = flow_folder(tmp_path)
    (folder / LOGS / "5_2_route.json").write_text(metrics)
    with pytest.raises(FlowError):
        figures(folder)
