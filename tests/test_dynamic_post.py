import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "dynamic"
SCRIPT = ROOT / "bench" / "dynamic_post.py"
sys.path.insert(0, str(ROOT / "bench"))
import dynamic_post  # noqa: E402
import measure  # noqa: E402


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def waveform_of(folder):
    return folder / dynamic_post.WAVEFORM


def write_waveform(folder, time, clkc, difference):
    rows = "".join(f" {t:.8e} {c: .8e} {d: .8e} \n" for t, c, d in zip(time, clkc, difference))
    waveform_of(folder).write_text(" " + "  ".join(dynamic_post.COLUMNS) + "\n" + rows)


def set_residue(folder, conversion, decision, residue_lsb):
    """Hold topn - topp at RESIDUE_LSB over the settled stretch before one evaluate edge."""
    text = (folder / "run.log").read_text()
    timing = measure.named(text, ["record_start_ns", "frame_ns", "avdd_mean"])
    time, clkc, difference = dynamic_post.read_waveform(waveform_of(folder))
    edges = dynamic_post.rising_edges(time, clkc, timing["avdd_mean"] / 2)
    edges = dynamic_post.conversion_edges(edges, timing["record_start_ns"] * 1e-9, timing["frame_ns"] * 1e-9,
                                          measure.record_length(text, "codes_expected"))
    edge = edges[conversion, decision]
    settled = (time > edge - 1e-9) & (time < edge) & (clkc < timing["avdd_mean"] / 2)
    difference[settled] = residue_lsb * dynamic_post.TOP_GAIN * measure.LSB
    write_waveform(folder, time, clkc, difference)


def decision(folder, conversion, number):
    code = measure.named((folder / "run.log").read_text(), [f"code{conversion}"])[f"code{conversion}"]
    return (int(code) >> (measure.BITS - 1 - number)) & 1


def against(folder, conversion, number, size_lsb):
    """A residue of SIZE_LSB of the sign that the recorded decision contradicts."""
    set_residue(folder, conversion, number, -size_lsb if decision(folder, conversion, number) else size_lsb)


# known answers

def test_one_decision_against_a_third_of_an_lsb():
    code, figures, error = run(CASE)
    assert code == 0, error
    assert figures["decisions_against_residue"] == 1
    assert figures["largest_wrong_residue_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert figures["decision_sign_agreement"] == pytest.approx(79 / 80)
    assert {"enob_bits", "amplitude_codes", "offset_codes", "noise_codes", "cycles_per_sample"} <= set(figures)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_larger_wrong_residue_wins_in_either_order(tmp_path, first, second):
    folder = copy_case(tmp_path)
    against(folder, 3, 6, 0.02)
    against(folder, 1, 4, first)
    against(folder, 6, 8, second)
    code, figures, error = run(folder)
    assert code == 0, error
    assert figures["decisions_against_residue"] == 2
    assert figures["largest_wrong_residue_lsb"] == pytest.approx(0.6, abs=1e-4)


def test_small_wrong_residue_is_not_counted_but_is_the_largest(tmp_path):
    folder = copy_case(tmp_path)
    against(folder, 3, 6, 0.04)
    code, figures, error = run(folder)
    assert code == 0, error
    assert figures["decisions_against_residue"] == 0
    assert figures["largest_wrong_residue_lsb"] == pytest.approx(0.04, abs=1e-4)


def test_no_wrong_decision_reads_zero(tmp_path):
    folder = copy_case(tmp_path)
    set_residue(folder, 3, 6, 0.3 if decision(folder, 3, 6) else -0.3)
    code, figures, error = run(folder)
    assert code == 0, error
    assert figures["largest_wrong_residue_lsb"] == 0
    assert figures["decision_sign_agreement"] == 1


# refused records

def assert_fails(folder, message):
    code, figures, error = run(folder)
    assert code != 0
    assert "largest_wrong_residue_lsb" not in figures
    assert len(error.strip().splitlines()) == 1
    assert message in error


def test_swapped_sign_fails(tmp_path):
    folder = copy_case(tmp_path)
    time, clkc, difference = dynamic_post.read_waveform(waveform_of(folder))
    write_waveform(folder, time, clkc, -difference)
    assert_fails(folder, "agree with the sign")


def test_missing_waveform_fails(tmp_path):
    folder = copy_case(tmp_path)
    waveform_of(folder).unlink()
    assert_fails(folder, "is missing")


def test_waveform_short_of_its_last_edge_fails(tmp_path):
    folder = copy_case(tmp_path)
    rows = waveform_of(folder).read_text().splitlines(keepends=True)
    waveform_of(folder).write_text("".join(rows[:-4]))
    assert_fails(folder, "79 evaluate edges")


def test_garbled_line_fails(tmp_path):
    folder = copy_case(tmp_path)
    rows = waveform_of(folder).read_text().splitlines(keepends=True)
    rows[120] = rows[120].replace("e-0", "x-0", 1)
    waveform_of(folder).write_text("".join(rows))
    assert_fails(folder, "line 121")


def test_truncated_line_fails(tmp_path):
    folder = copy_case(tmp_path)
    rows = waveform_of(folder).read_text().splitlines(keepends=True)
    waveform_of(folder).write_text("".join(rows[:200]) + rows[200][:24])
    assert_fails(folder, "line 201 is not 3 numbers")


def test_missing_code_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("code5 ")))
    assert_fails(folder, "code5 is missing")


def test_extra_edge_in_a_frame_fails():
    start, frame = 1e-6, 200e-9
    edges = np.concatenate([start + frame * k + np.arange(10) * 14e-9 + 60e-9 for k in range(4)])
    assert dynamic_post.conversion_edges(edges, start, frame, 4).shape == (4, 10)
    moved = edges.copy()
    moved[12] -= frame
    with pytest.raises(measure.MeasureError, match="conversion 0 has 11"):
        dynamic_post.conversion_edges(moved, start, frame, 4)
