import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = CASES / "missing_arc.tcl"
LIBRARY = CASES / "missing_arc.lib"

# B->Y cell_rise in missing_arc.lib (ns), the later of the two edges
B_TO_Y_RISE = 0.07


def run_sta(script):
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def run_with_library(folder, liberty):
    wrapper = folder / "run.tcl"
    wrapper.write_text(f"set liberty {liberty}\nsource {SCRIPT}\n")
    return run_sta(wrapper)


def section(output, name):
    found = re.search(rf"^MISSING_ARC begin {name}\n(.*?)^MISSING_ARC end {name}$", output, re.MULTILINE | re.DOTALL)
    assert found, output
    return found.group(1)


@pytest.fixture(scope="module")
def output():
    returncode, text = run_sta(SCRIPT)
    assert returncode == 0, text
    assert "Error" not in text
    return text


# TIMED PATH

@pytest.mark.spice
def test_path_from_b_carries_the_arc_delay(output):
    arrival = re.search(r"^MISSING_ARC from=B arrival=(\S+)$", output, re.MULTILINE)
    assert arrival, output
    assert float(arrival.group(1)) == pytest.approx(B_TO_Y_RISE, abs=1e-6)

    report = section(output, "report_checks -from B")
    assert re.search(r"^\s+0\.07\s+0\.07 \^ u1/Y \(nand2_b_arc\)$", report, re.MULTILINE), report
    assert "slack (MET)" in report


# MISSING ARC

# OpenSTA 3.1 drops the A->Y path without a word. A release that starts to warn here will
# fail this test, and the expectation should then be revisited rather than relaxed.
@pytest.mark.spice
def test_path_from_a_is_dropped_without_warning(output):
    assert re.search(r"^MISSING_ARC from=A paths=0$", output, re.MULTILINE), output
    assert section(output, "report_checks -from A").strip() == "No paths found."
    assert "Warning" not in output


@pytest.mark.spice
def test_check_setup_says_nothing_about_the_missing_arc(output):
    assert section(output, "check_setup") == ""


# REJECTED INPUT

@pytest.mark.spice
def test_missing_library_file_stops_sta(tmp_path):
    absent = tmp_path / "absent.lib"
    returncode, text = run_with_library(tmp_path, absent)
    assert returncode != 0
    assert f"Error: cannot read file {absent}." in text
    assert "MISSING_ARC" not in text


# Cutting the library inside the cell group leaves its braces open.
@pytest.mark.spice
def test_truncated_library_stops_sta(tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text("".join(LIBRARY.read_text().splitlines(keepends=True)[:30]))
    returncode, text = run_with_library(tmp_path, truncated)
    assert returncode != 0
    assert re.search(rf"^Error: .*{re.escape(str(truncated))} line \d+, syntax error$", text, re.MULTILINE), text
    assert "MISSING_ARC" not in text
