import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]
SOURCES = {
    "sar_ctrl_tb": ["tb/sar_ctrl_tb.sv", "tb/sar_ctrl_reference.sv", "rtl/sar_ctrl.sv"],
    "sar_ctrl_reset_tb": ["tb/sar_ctrl_reset_tb.sv", "rtl/sar_ctrl.sv"],
}


def figures(top, tmp_path, *plusargs):
    binary = tmp_path / f"{top}.vvp"
    sources = [str(ROOT / source) for source in SOURCES[top]]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], check=True, capture_output=True, text=True)
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}


def test_controller_bench_passes_on_the_design(tmp_path):
    result = figures("sar_ctrl_tb", tmp_path)
    assert result["failures"] == 0
    assert result["conversions"] >= 256


def test_controller_bench_counts_a_late_expected_eoc(tmp_path):
    result = figures("sar_ctrl_tb", tmp_path, "+late_eoc")
    assert result["failures"] >= result["conversions"] > 0


def test_controller_bench_seed_changes_the_run(tmp_path):
    first = figures("sar_ctrl_tb", tmp_path)
    second = figures("sar_ctrl_tb", tmp_path, "+seed=7")
    assert second["failures"] == 0
    assert second["conversions"] != first["conversions"]


def test_reset_test_passes_on_the_design(tmp_path):
    assert figures("sar_ctrl_reset_tb", tmp_path) == {"unknown_outputs": 0}


def test_reset_test_counts_unknowns_before_reset(tmp_path):
    # every one of the 32 output bits is unknown at the first sample, before reset is asserted
    assert figures("sar_ctrl_reset_tb", tmp_path, "+watch_from_power_up")["unknown_outputs"] >= 32
