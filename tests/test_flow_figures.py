import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.dirname(SCRIPT))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def run(folder, slow=None, fast=None, route=None, drc=None):
    paths = {
        "route_log": write(folder, "route.log", route if route is not None else case("route.log")),
        "drc_report": write(folder, "route_drc.rpt", drc if drc is not None else case("route_drc.rpt")),
        "slow_log": write(folder, "slow.log", slow if slow is not None else case("timing_slow.log")),
        "fast_log": write(folder, "fast.log", fast if fast is not None else case("timing_fast.log")),
    }
    return figures.figures(**paths)[0]


# known reports

def test_known_reports(tmp_path):
    found = run(tmp_path)
    assert found["setup_slack_ns"] == pytest.approx(0.6610)
    assert found["hold_slack_ns"] == pytest.approx(0.1214)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.2260)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2859)
    assert found["route_violations"] == 2
    assert found["electrical_violations"] == 0


def test_clock_to_output_from_the_launching_edge(tmp_path):
    found = run(tmp_path)
    assert found["sample_delay_slow_ns"] == pytest.approx(0.9204, abs=2e-4)
    assert found["comp_en_delay_slow_ns"] == pytest.approx(0.9304, abs=2e-4)
    assert found["up_delay_slow_ns"] == pytest.approx(0.9704, abs=2e-4)
    assert found["dn_delay_slow_ns"] == pytest.approx(0.9804, abs=2e-4)
    assert found["sample_delay_fast_ns"] == pytest.approx(0.3684, abs=2e-4)
    assert found["dn_delay_fast_ns"] == pytest.approx(0.3924, abs=2e-4)


def test_latest_of_two_reports_in_either_order():
    text = case("timing_slow.log")
    start = text.index("Startpoint: up[8]")
    end = text.index("Startpoint: dn[0]")
    late = text[start:end]
    early = late.replace("0.1800    8.1130", "0.0800    8.0130").replace("8.1134", "8.0134")
    assert early != late
    for first, second in ((early, late), (late, early)):
        delays = figures.clock_to_output("Startpoint: x\n" + first + second)
        assert delays["up[8]"] == pytest.approx(0.9704, abs=2e-4)


def test_antenna_violations_add_to_the_route_count(tmp_path):
    slow = case("timing_slow.log").replace("Found 0 pin violations.", "Found 3 pin violations.")
    slow = slow.replace("Found 0 net violations.", "Found 1 net violations.")
    assert run(tmp_path, slow=slow)["route_violations"] == 5


def test_main_prints_figures(tmp_path):
    args = [sys.executable, SCRIPT]
    for option, name in (("--route-log", "route.log"), ("--drc-report", "route_drc.rpt"),
                         ("--slow", "timing_slow.log"), ("--fast", "timing_fast.log")):
        args += [option, os.path.join(CASES, name)]
    result = subprocess.run(args + ["--table", str(tmp_path / "table.txt")], capture_output=True, text=True)
    assert result.returncode == 0
    assert "setup_slack_ns = 0.6610" in result.stdout
    assert "route_violations = 2" in result.stdout
    assert len((tmp_path / "table.txt").read_text().splitlines()) == 21


# missing or garbled reports

def test_missing_report_fails(tmp_path):
    args = [sys.executable, SCRIPT, "--route-log", str(tmp_path / "none.log"),
            "--drc-report", os.path.join(CASES, "route_drc.rpt"),
            "--slow", os.path.join(CASES, "timing_slow.log"), "--fast", os.path.join(CASES, "timing_fast.log")]
    result = subprocess.run(args, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing report" in result.stderr


def test_unfinished_routing_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, route=case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_drc_report_disagreeing_with_the_log_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, drc="")


def test_missing_slack_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, fast=case("timing_fast.log").replace("hold_slack_ns", "hold slack"))


def test_unconstrained_slack_fails(tmp_path):
    slow = case("timing_slow.log").replace("setup_slack_ns 0.6610", "setup_slack_ns 1e+30")
    with pytest.raises(ReportError):
        run(tmp_path, slow=slow)


def test_electrical_violations_worst_corner(tmp_path):
    fast = case("timing_fast.log").replace("electrical_violations 0", "electrical_violations 4")
    assert run(tmp_path, fast=fast)["electrical_violations"] == 4
    slow = case("timing_slow.log").replace("electrical_violations 0", "electrical_violations 3")
    assert run(tmp_path, slow=slow)["electrical_violations"] == 3


def test_missing_electrical_count_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, slow=case("timing_slow.log").replace("electrical_violations 0\n", ""))


def test_missing_antenna_check_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, slow=case("timing_slow.log").replace("[INFO ANT-0001]", "[INFO ANT-9999]"))


def test_constraint_warning_fails(tmp_path):
    warning = "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n  ready\n"
    with pytest.raises(ReportError, match="ready"):
        run(tmp_path, fast=case("timing_fast.log").replace("check_setup begin\n", warning))


def test_missing_constraint_check_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, slow=case("timing_slow.log").replace("check_setup end\n", ""))


def test_unannotated_loaded_net_fails(tmp_path):
    with pytest.raises(ReportError):
        run(tmp_path, slow=case("timing_slow.log").replace("floating clkload1/Y\n", ""))


def test_missing_core_pin_fails(tmp_path):
    fast = case("timing_fast.log").replace("Endpoint: dn[4] (output port", "Endpoint: dn[4] (internal pin")
    with pytest.raises(ReportError):
        run(tmp_path, fast=fast)


def test_path_without_launching_edge_fails():
    text = case("timing_slow.log").replace("clock clk' (rise edge)", "clock clk'", 1)
    with pytest.raises(ReportError):
        figures.clock_to_output(text)


# decision latches

BORROW = """latch_check begin {pin}
Endpoint: {pin}
   {actual:.4f}    5.9442   time borrowed from endpoint
             0.0000   slack (MET)

Time Borrowing Information
----------------------------------------------
user max time borrow                    {limit:.4f}
actual time borrow                      {actual:.4f}
----------------------------------------------
latch_check end
"""


def borrowing(text, actual, latch_rows_zero=True):
    """The case log with every decision latch borrowing ACTUAL ns against 6.1087 ns."""
    head, rest = text.split("latch_check begin", 1)
    tail = rest.rsplit("latch_check end\n", 1)[1]
    pins = [f"sampler[{i}].stored$_DLATCH_P_/D" for i in range(10)]
    blocks = "".join(BORROW.format(pin=pin, actual=actual + 0.01 * i, limit=6.1087) for i, pin in enumerate(pins))
    for pin in pins:
        head = re.sub(rf"^{re.escape(pin)} (\(\S+\))\s+\S+\s+\S+\s+\S+ \(MET\)$",
                      lambda match: f"{pin} {match[1]}    4.0000    4.0000    0.0000 (MET)", head, flags=re.M)
    head = re.sub(r"^setup_slack_ns \S+$", "setup_slack_ns 0.0000", head, flags=re.M)
    return head + blocks + tail


def test_latch_margin_from_its_borrow(tmp_path):
    slow = borrowing(case("timing_slow.log"), 5.4079)
    found = run(tmp_path, slow=slow)
    assert found["decision_latch_margin_ns"] == pytest.approx(6.1087 - 5.4079 - 0.09, abs=1e-4)
    assert found["setup_slack_ns"] == pytest.approx(6.1087 - 5.4979, abs=1e-4)


@pytest.mark.parametrize("actual, worst", [(5.0, 0.6610), (5.8, 6.1087 - 5.89)])
def test_setup_slack_takes_the_worse_of_latch_and_path(tmp_path, actual, worst):
    found = run(tmp_path, slow=borrowing(case("timing_slow.log"), actual))
    assert found["setup_slack_ns"] == pytest.approx(worst, abs=1e-4)


def test_latch_without_its_report_fails(tmp_path):
    slow = case("timing_slow.log")
    start = slow.index("latch_check begin sampler[3]")
    end = slow.index("latch_check end\n", start) + len("latch_check end\n")
    with pytest.raises(ReportError, match="9 decision latches"):
        run(tmp_path, slow=slow[:start] + slow[end:])


def test_latch_report_without_slack_or_borrow_fails(tmp_path):
    slow = case("timing_slow.log").replace("             2.1300   slack (MET)", "")
    with pytest.raises(ReportError, match="no borrow"):
        run(tmp_path, slow=slow)


def test_missing_endpoints_fails(tmp_path):
    with pytest.raises(ReportError, match="endpoints"):
        run(tmp_path, fast=case("timing_fast.log").replace("endpoints begin", "endpoint list"))


def test_endpoints_that_miss_the_worst_slack_fail(tmp_path):
    slow = case("timing_slow.log").replace("setup_slack_ns 0.6610", "setup_slack_ns 0.3000")
    with pytest.raises(ReportError, match="worst slack"):
        run(tmp_path, slow=slow)


def test_unread_endpoint_line_fails(tmp_path):
    slow = case("timing_slow.log").replace("0.6610 (MET)", "0.66 10 (MET)")
    with pytest.raises(ReportError, match="unread endpoint"):
        run(tmp_path, slow=slow)
