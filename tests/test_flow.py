import subprocess
import sys
from pathlib import Path

import pytest

from olari import flow

ROOT = Path(__file__).resolve().parent.parent

ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 303.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
"""

DRC_REPORT = """violation type: Short
    srcs: net:_012_ net:_145_
    bbox = ( 40.1, 52.6 ) - ( 40.3, 52.8 ) on Layer Metal2
violation type: Metal Spacing
    srcs: net:_077_ net:clknet_0_clk
    bbox = ( 61.0, 30.2 ) - ( 61.2, 30.4 ) on Layer Metal3
"""


def sta(corner, setup=7997.5, hold=0.25, slew=0, capacitance=0, fanout=0):
    return (f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\nmax_slew_violations {slew}\n"
            f"max_capacitance_violations {capacitance}\nmax_fanout_violations {fanout}\n")


def test_drc_records_agree_with_the_router():
    assert flow.drc_violations(DRC_REPORT, ROUTE_LOG.format(antenna=0)) == 2


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.drc_violations("", log) == 0


def test_drc_report_that_disagrees_with_the_router_fails():
    with pytest.raises(ValueError, match="counts 2 DRC violations and the DRC report 0"):
        flow.drc_violations("", ROUTE_LOG.format(antenna=0))


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError, match="no violation record"):
        flow.drc_violations("Segmentation fault\n", ROUTE_LOG.format(antenna=0))


def test_route_log_without_a_count_fails():
    with pytest.raises(ValueError, match="no detailed-route violation count"):
        flow.drc_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_last_antenna_count_is_taken():
    assert flow.antenna_violations("", ROUTE_LOG.format(antenna=0)) == 0
    assert flow.antenna_violations("Net: _012_\n", ROUTE_LOG.format(antenna=3)) == 3


def test_antenna_report_must_match_its_count():
    with pytest.raises(ValueError, match="not empty"):
        flow.antenna_violations("Net: _012_\n", ROUTE_LOG.format(antenna=0))
    with pytest.raises(ValueError, match="empty"):
        flow.antenna_violations("", ROUTE_LOG.format(antenna=3))
    with pytest.raises(ValueError, match="no antenna count"):
        flow.antenna_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_sta_report_is_read():
    values = flow.read_sta(sta("slow", setup=-0.125, hold=0.5, slew=2, capacitance=1, fanout=3))
    assert values == {"corner": "slow", "setup_slack_ns": -0.125, "hold_slack_ns": 0.5, "max_slew_violations": 2,
                      "max_capacitance_violations": 1, "max_fanout_violations": 3}


@pytest.mark.parametrize("text, message", [
    (sta("slow").replace("hold_slack_ns 0.25\n", ""), "lacks hold_slack_ns"),
    (sta("slow").replace("0.25", "abc"), "not a number"),
    (sta("slow").replace("0.25", "1e+30"), "no path was timed"),
    (sta("slow").replace("0.25", "nan"), "no path was timed"),
    (sta("slow", slew=1.5), "not a count"),
    (sta("slow") + "hold_slack_ns 0.3\n", "twice"),
    (sta("slow") + "worst path ends at done\n", "not 'key value'"),
    (sta("slow") + "tns_ns 0\n", "unknown key"),
    ("".join(sta("slow").splitlines(True)[:3]), "lacks max_slew_violations"),
    (sta("slow")[:40], "not 'key value'"),
    ("", "lacks"),
])
def test_garbled_sta_report_fails(text, message):
    with pytest.raises(ValueError, match=message):
        flow.read_sta(text)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_corner_and_sums_violations(order):
    corners = [flow.read_sta(sta("slow", setup=12.5, hold=0.75, slew=1)),
               flow.read_sta(sta("fast", setup=20.0, hold=-0.0625, capacitance=2, fanout=4))][::order]
    figures = flow.summary(3, 5, corners)
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == -0.0625
    assert figures["violations"] == 3 + 5 + 1 + 2 + 4
    assert figures["hold_slack_slow_ns"] == 0.75
    assert figures["electrical_violations_fast"] == 6


def test_summary_needs_both_corners():
    with pytest.raises(ValueError, match="expected slow, fast"):
        flow.summary(0, 0, [flow.read_sta(sta("slow"))])
    with pytest.raises(ValueError, match="expected slow, fast"):
        flow.summary(0, 0, [flow.read_sta(sta("slow")), flow.read_sta(sta("slow"))])


def write_run(work, drc="", antenna=""):
    folder = Path("ihp-sg13g2", "column_ctrl", "base")
    (work / "logs" / folder).mkdir(parents=True)
    (work / "reports" / folder).mkdir(parents=True)
    (work / "logs" / folder / "5_2_route.log").write_text(ROUTE_LOG.format(antenna=0).replace("= 2.", "= 0."))
    (work / "reports" / folder / "5_route_drc.rpt").write_text(drc)
    (work / "reports" / folder / "drt_antennas.log").write_text(antenna)
    (work / "slow.rpt").write_text(sta("slow", hold=0.35))
    (work / "fast.rpt").write_text(sta("fast", hold=0.1))


def run_main(work, *reports):
    return subprocess.run([sys.executable, "-m", "olari.flow", str(work), *map(str, reports)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_run(tmp_path)
    result = run_main(tmp_path, tmp_path / "slow.rpt", tmp_path / "fast.rpt")
    assert result.returncode == 0, result.stderr
    assert "violations = 0\n" in result.stdout
    assert "hold_slack_ns = 0.1000\n" in result.stdout


def test_command_fails_on_a_missing_report(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reports" / "ihp-sg13g2" / "column_ctrl" / "base" / "drt_antennas.log").unlink()
    result = run_main(tmp_path, tmp_path / "slow.rpt", tmp_path / "fast.rpt")
    assert result.returncode != 0
    assert "drt_antennas.log is missing" in result.stderr
    assert "violations =" not in result.stdout


def test_command_fails_without_a_corner(tmp_path):
    write_run(tmp_path)
    result = run_main(tmp_path, tmp_path / "slow.rpt")
    assert result.returncode != 0
    assert "violations =" not in result.stdout
