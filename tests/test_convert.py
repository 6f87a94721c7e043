import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "convert.py"
sys.path.insert(0, str(SCRIPT.parent))

import convert  # noqa: E402
from convert import ConvertError  # noqa: E402


def test_levels_inside_the_range():
    assert convert.levels(["-1", "0.5", "0.999"]) == [-1.0, 0.5, 0.999]


@pytest.mark.parametrize("word", ["1", "1.05", "-1.2", "abc", "0.5V", ""])
def test_bad_level_fails(word):
    with pytest.raises(ConvertError):
        convert.levels([word])


def test_corners_of_the_configuration():
    assert convert.corners() == ["typical", "slow_cold", "fast_hot"]


def test_result_line():
    line = "convert typical level=0.133929: levels_expected=1, level0=0.13393, code0=580"
    assert convert.result(line) == (0.133929, 580)
    assert convert.result("Not a sign-off. Schematic of sg13g2_buf_1") is None


@pytest.mark.parametrize("line", ["convert typical level=0.1: error: ngspice stopped",
                                  "convert typical level=0.1: code0=580.4",
                                  "convert typical level=0.1: code0=2000"])
def test_failed_or_garbled_run_fails(line):
    with pytest.raises(ConvertError):
        convert.result(line)


@pytest.mark.parametrize("level, code, error", [(0.133929, 580, "+0"), (0.133929, 582, "+2"), (-0.5, 254, "-2")])
def test_row_error_sign(level, code, error):
    assert convert.row(level, code, 1.0).split()[3] == error


def fake(tmp_path, codes, status=0, delays=None):
    """A signoff that answers each level with its code after a delay, or with nothing."""
    script = tmp_path / "signoff"
    cases = "".join(f"  level={level}) sleep {(delays or {}).get(level, 0.1)}; echo 'convert typical level={level}: "
                    f"levels_expected=1, code0={code}';;\n" for level, code in codes.items())
    script.write_text(f"#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = --at ] && at=$2; shift; done\n"
                      f"case $at in\n{cases}esac\nexit {status}\n")
    script.chmod(0o755)
    return dict(os.environ, SIGNOFF=str(script))


def run(env, *args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], env=env, capture_output=True, text=True)


def test_each_level_printed_as_it_lands(tmp_path):
    env = fake(tmp_path, {"0.5": 768, "-0.25": 383}, delays={"0.5": 1.0, "-0.25": 0.1})
    result = run(env, "0.5", "-0.25", "-j", "2")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [row[:4] for row in rows] == [["-0.250000", "383", "384", "-1"], ["0.500000", "768", "768", "+0"]]
    assert float(rows[1][4]) - float(rows[0][4]) > 0.5


def test_missing_level_fails(tmp_path):
    result = run(fake(tmp_path, {"0.5": 768}), "0.5", "-0.25")
    assert result.returncode == 1
    assert "1 of 2 levels" in result.stderr


def test_failed_sim_fails(tmp_path):
    result = run(fake(tmp_path, {"0.5": 768}, status=1), "0.5")
    assert result.returncode == 1


def test_bad_arguments_fail_before_any_run(tmp_path):
    env = fake(tmp_path, {"0.5": 768})
    (tmp_path / "signoff").write_text("#!/bin/sh\ntouch ran\n")
    for args in (["1.5"], ["x"], ["--corner", "nokit_corner", "0.5"]):
        result = run(env, *args)
        assert result.returncode == 2
        assert len(result.stderr.strip().splitlines()) == 1
    assert not (ROOT / "ran").exists()
