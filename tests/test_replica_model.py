"""The replica model's settling, stale-vote count, vote upsets and shunt step, in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "rtl" / "tb" / "replica_model.sv", CASES / "replica_model_tb.sv"]


def run(tmp_path, table, *extra):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    image = tmp_path / "replica_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(image), f"+table={table}", *extra], capture_output=True, text=True)


def test_settling_and_upsets(tmp_path):
    result = run(tmp_path, CASES / "replica_tt.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = dict(re.findall(r"^([a-z0-9 .]+): (\S+)$", result.stdout, re.M))

    # a comparison on the edge of a code change, or 1 ns after it, still sees the old code
    assert (lines["settled low"], lines["same edge"], lines["settled high"]) == ("0", "0", "1")
    assert lines["after 1.0 ns"] == "1"
    assert lines["after 3.0 ns"] == "1"
    assert (lines["output at 2.1 ns"], lines["output at 2.3 ns"]) == ("1", "0")

    # those two comparisons were in voted places, and nothing in the upset run was stale
    assert lines["stale votes"] == "2"
    assert lines["stale votes after the run"] == "2"

    # one comparison of every vote inverted, never the skipped one, not always in one place
    frames = [lines[f"frame {index}"] for index in range(8)]
    for places in frames:
        assert places[0] == "1" and places[1:].count("0") == 1, frames
    assert len({places.index("0") for places in frames}) > 1


def test_shunt_step(tmp_path):
    result = run(tmp_path, CASES / "replica_tt.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = dict(re.findall(r"^([a-z .]+): (\S+)$", result.stdout, re.M))

    # at tt the pin sits between the bounds, and the swap inverts each decision
    assert (lines["weak straight"], lines["weak swapped"]) == ("0", "1")
    assert (lines["strong straight"], lines["strong swapped"]) == ("1", "0")
    assert lines["expected track"] == "0"
    # 30 mV of offset takes the pin under the strong bound in one polarity only, so still nominal
    assert lines["strong with offset"] == "0"
    assert lines["expected track with offset"] == "0"
    # an open copy leaves zq_pu where the pull-up step had it, above the weak bound
    assert lines["open copy"] == "1"
    assert lines["stuck swapped"] == "1"

    # zq_pd 191.7 mV above tap_lo reads above in both polarities at 12 mV of PMOS offset either way,
    # whichever bound is selected and whatever the NMOS offset
    assert (lines["pd straight"], lines["pd swapped"]) == ("1", "0")
    assert (lines["pd straight low"], lines["pd swapped low"]) == ("1", "0")
    # an open copy leaves zq_pd 0.6 mV below tap_lo, and 2 mV of offset splits the polarities
    assert (lines["pd open straight"], lines["pd open swapped"]) == ("0", "1")
    assert (lines["pd open straight offset"], lines["pd open swapped offset"]) == ("1", "1")


def test_offsets_margins_and_range(tmp_path):
    result = run(tmp_path, CASES / "replica_tt.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = {name: int(value) for name, value in re.findall(r"^([a-z .-]+(?: -?\d+)?): (-?\d+)$", result.stdout, re.M)}

    # the pull-down step decides on the PMOS comparator alone
    assert lines["pull-down with the nmos offset"] == 0
    assert lines["pull-down with the pmos offset"] == 1

    # zq_pu 714814 uV against the weak bound 734033 and the strong bound 710549
    assert lines["weak margin"] == -19219
    assert lines["strong margin"] == 4265
    # zq_pd 491669 uV in the shunt step against tap_lo at 300000
    assert lines["pull-down margin in the shunt step"] == 191669

    # the pull-up pin at code 63 sits 48.20 mV above its tap, the pull-down pin 53.19 mV below
    # its own, and code 0 is further away on both
    assert [lines[f"pull-up range {offset}"] for offset in (48000, 48400, -48400, 53000)] == [1, 0, 0, 0]
    assert [lines[f"pull-down range {offset}"] for offset in (48000, 53000, -53000, 53400)] == [1, 1, 1, 0]


def test_shunt_step_outside_the_window_is_counted(tmp_path):
    result = run(tmp_path, CASES / "replica_tt.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = dict(re.findall(r"^([a-z .]+): (\S+)$", result.stdout, re.M))
    assert lines["outside before"] == "0"
    assert int(lines["outside after"]) >= 1
    # code 60 reads as the window's highest pull-up code, which is still below the weak bound
    assert lines["outside swapped"] == "1"


def test_shunt_rows_without_zq_pd_fail(tmp_path):
    table = tmp_path / "table.txt"
    lines = (CASES / "replica_tt.txt").read_text().splitlines(keepends=True)
    table.write_text("".join(" ".join(line.split()[:4]) + "\n" if line.startswith("shunt 26 21 ") else line
                             for line in lines))
    result = run(tmp_path, table)
    assert result.returncode != 0
    assert "bad shunt line: shunt 26 21 714814" in result.stdout


def test_table_without_shunt_rows_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("".join(line for line in (CASES / "replica_tt.txt").read_text().splitlines(keepends=True)
                             if not line.startswith("shunt")))
    result = run(tmp_path, table)
    assert result.returncode != 0
    assert "no shunt step rows" in result.stdout


def test_missing_table_fails(tmp_path):
    result = run(tmp_path, tmp_path / "none.txt")
    assert result.returncode != 0
    assert "can't open the table" in result.stdout
