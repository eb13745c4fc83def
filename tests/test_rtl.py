import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

from sst_tx import balance, deemph  # noqa: E402

SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in logic.RTL]


def rtl_copy(tmp_path):
    """A copy of rtl/ in a project-like folder, for planted changes."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path / "rtl"


def test_lint_clean():
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "tx_digital",
                          str(ROOT / "rtl" / "lint.vlt"), *map(str, SOURCES)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "%Warning" not in run.stdout + run.stderr


def test_every_waiver_has_a_reason():
    lines = (ROOT / "rtl" / "lint.vlt").read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("lint_off"):
            assert index > 0 and lines[index - 1].startswith("//"), line


def test_synthesis_on_kit_cells(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], capture_output=True, text=True,
                         cwd=tmp_path, env=environment)
    assert run.returncode == 0, run.stdout + run.stderr
    stat = (tmp_path / "build" / "synth" / "tx_digital.stat").read_text()
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+\S+\s+(sg13g2_\w+)$", stat, re.M))
    total = int(re.search(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.M).group(1))
    assert total == sum(cells.values()), "cells left unmapped to the kit's library"
    # one flip-flop per register bit, so a lost decode table or dropped block shows here
    assert 250 <= cells.get("sg13g2_dfrbpq_1", 0) <= 320

    # the reset test on the gates, with the kit's cell models
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    image = tmp_path / "gates.vvp"
    # GATE_LEVEL leaves out the reset test's look at ser16to8's own reset net, which the
    # flattened netlist does not keep
    build = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DGATE_LEVEL", "-o", str(image),
                            str(models / "sg13g2_udp.v"), str(models / "sg13g2_stdcell.v"),
                            str(tmp_path / "build" / "synth" / "tx_digital.v"),
                            str(ROOT / "rtl" / "tb" / "reset_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = logic.figures(run.stdout, ["reset.unknown_outputs", "reset.outputs_checked"])
    assert found == {"reset.unknown_outputs": 0, "reset.outputs_checked": 86}


def test_reset_test_sees_an_unreset_flop(tmp_path):
    rtl = rtl_copy(tmp_path)
    seq = rtl / "seq.sv"
    text = seq.read_text()
    assert "      drv_en <= 1'b0;\n" in text
    seq.write_text(text.replace("      drv_en <= 1'b0;\n", "", 1))
    log, found = logic.run("reset", tmp_path / "run", rtl)
    assert found["reset.unknown_outputs"] >= 1
    assert "unknown: drv_en" in log


def test_reset_test_sees_a_bypassed_serializer_synchroniser(tmp_path):
    rtl = rtl_copy(tmp_path)
    serializer = rtl / "ser16to8.sv"
    text = serializer.read_text()
    assert "  assign ser_rst_n = reset_pipe[1];\n" in text
    serializer.write_text(text.replace("  assign ser_rst_n = reset_pipe[1];\n", "  assign ser_rst_n = rst_n;\n"))
    with pytest.raises(logic.BenchError, match="own synchroniser"):
        logic.run("reset", tmp_path / "run", rtl)
    log, found = logic.run("reset", tmp_path / "clean")
    assert "released on rising clk_ser edge 2 after rst_n, on the edge 1" in log
    assert found == {"reset.unknown_outputs": 0, "reset.outputs_checked": 86}


def test_reset_test_checks_every_output():
    ports = re.findall(r"^\s+output logic\s+(?:\[\d+:0\]\s+)?(\w+)", (ROOT / "rtl" / "tx_digital.sv").read_text(), re.M)
    checked = re.findall(r'output_port\("(\w+)"', (ROOT / "rtl" / "tb" / "reset_tb.sv").read_text())
    assert len(ports) == 35
    assert sorted(set(checked)) == sorted(ports)


def test_bench_without_figure_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    bench = rtl / "tb" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("reset.outputs_checked = %0d", outputs_checked);', ""))
    with pytest.raises(logic.BenchError):
        logic.run("reset", tmp_path / "run", rtl)


def test_bench_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.TABLES, "slow", tmp_path / "none.txt")
    with pytest.raises(logic.BenchError):
        logic.run("logic", tmp_path / "run")


def test_unread_decode_table_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    (rtl / "deemph_table.mem").unlink()
    with pytest.raises(logic.BenchError):
        logic.run("reset", tmp_path / "run", rtl)


def test_unread_balance_table_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    (rtl / "balance_table.mem").unlink()
    with pytest.raises(logic.BenchError):
        logic.run("reset", tmp_path / "run", rtl)


def balance_lines(table, change=None):
    lines = []
    for track, name in enumerate(deemph.TRACKS):
        for setting in deemph.SETTINGS:
            code = balance.word(table[name][setting])
            if change == (track, setting):
                code ^= 0b1000_0000
            lines.append(f"balance: track={track} setting={setting} code={code:08b}")
    return "\n".join(lines) + "\n"


def test_balance_codes_against_the_table(tmp_path):
    path = tmp_path / "balance.mem"
    blocks = {name: [balance.Code((3 * track + setting) % 16, (setting + track) % 7) for setting in deemph.SETTINGS]
              for track, name in enumerate(deemph.TRACKS)}
    path.write_text(balance.text(blocks, ["test table"]))
    assert logic.balance_mismatches(balance_lines(blocks), path) == []
    assert logic.balance_mismatches(balance_lines(blocks, (1, 16)), path) == [(1, 16)]
    assert logic.balance_mismatches(balance_lines(blocks, (2, 0)), path) == [(2, 0)]
    # the same code printed twice for a case, once wrong, is a mismatch
    twice = balance_lines(blocks) + balance_lines(blocks, (0, 5)).splitlines()[5] + "\n"
    assert logic.balance_mismatches(twice, path) == [(0, 5)]
    for bad in ("", balance_lines(blocks).replace("track=2 ", "track=1 "),
                balance_lines(blocks).replace("setting=16 ", "setting=17 ")):
        with pytest.raises(logic.BenchError):
            logic.balance_mismatches(bad, path)
    path.write_text("0101\n")
    with pytest.raises(balance.TableError):
        logic.balance_mismatches(balance_lines(blocks), path)
    # a code of one set alone, or of the three-set form, is refused
    for short in ("0101", "0101_0011_0001"):
        path.write_text(balance.text(blocks, ["test table"]).replace(balance.memory_word(blocks["weak"][3]), short, 1))
        with pytest.raises(balance.TableError):
            logic.balance_mismatches(balance_lines(blocks), path)


def test_figures():
    text = "case x\nlogic.failures = 0\nlogic.cal_fail_cases = 6\n"
    assert logic.figures(text, ["logic.failures", "logic.cal_fail_cases"]) == {
        "logic.failures": 0, "logic.cal_fail_cases": 6}
    for bad in ("logic.failures = 0\n", "logic.failures = 0\nlogic.failures = 1\nlogic.cal_fail_cases = 6\n",
                "logic.failures = none\nlogic.cal_fail_cases = 6\n"):
        with pytest.raises(logic.BenchError):
            logic.figures(bad, ["logic.failures", "logic.cal_fail_cases"])


def enables_lines(change=None, codes=((8, 8), (22, 15), (42, 27)), tracks=None, printed=None):
    """Bench lines of the codes on their tracks (the codes' own where tracks is None).

    printed, where given, is the track number the lines claim instead of the one they were made on.
    """
    lines = []
    for index, (pu, pd) in enumerate(codes):
        track = deemph.track(pu, pd) if tracks is None else tracks[index]
        for setting in deemph.SETTINGS:
            levels = deemph.enables(setting, pu, pd, track=track)
            if change and change[:2] == (pu, setting):
                levels = change[2](dict(levels))
            bits = "".join(str(levels[pin]) for pin in reversed(deemph.ENABLE_PINS))
            number = deemph.TRACKS.index(track) if printed is None else printed
            lines.append(f"deemph: pu={pu} pd={pd} track={number} setting={setting} enables={bits}")
    return "\n".join(lines) + "\n"


def swap(first, second):
    def change(levels):
        levels[first], levels[second] = levels[second], levels[first]
        return levels
    return change


def test_enables_against_python():
    assert logic.enable_mismatches(enables_lines()) == []
    # nominal setting 16 splits s2a up against s2b down, so swapping those enables must show
    assert logic.enable_mismatches(enables_lines((22, 16, swap("s2a_up", "s2a_down")))) == [(22, 15, 16)]
    assert logic.enable_mismatches(enables_lines((22, 1, swap("s1_shunt", "s1_up")))) == [(22, 15, 1)]
    # strong setting 16 shunts s1 and weak setting 6 does too, which nominal setting 6 does not
    assert logic.enable_mismatches(enables_lines((8, 16, swap("s1_shunt", "s1_up")))) == [(8, 8, 16)]
    assert logic.enable_mismatches(enables_lines((42, 6, swap("s1_shunt", "s1_up")))) == [(42, 27, 6)]
    with pytest.raises(logic.BenchError):
        logic.enable_mismatches(enables_lines().replace("setting=7 ", "setting=77 "))
    with pytest.raises(logic.BenchError):
        logic.enable_mismatches(enables_lines(codes=((8, 8), (22, 15))))
    with pytest.raises(logic.BenchError):
        logic.enable_mismatches("")
    with pytest.raises(logic.BenchError):
        logic.enable_mismatches(enables_lines(printed=3))


def test_enables_follow_the_printed_track():
    # the shunt step, not the codes, picks the track: tt codes on each track of the table
    tracks = ("strong", "weak", "nominal")
    assert logic.enable_mismatches(enables_lines(codes=((26, 21),) * 3, tracks=tracks)) == []
    # the weak rows of setting 16 claimed as nominal differ from the nominal rows
    wrong = enables_lines(codes=((26, 21),), tracks=("weak",), printed=0) + enables_lines(codes=((8, 8), (42, 27)))
    assert (26, 21, 16) in logic.enable_mismatches(wrong)


def first_bits(order, tap, count, invert=0):
    """The first count bits of x^order + x^tap + 1 from all ones as an integer, bit 0 first."""
    stages = [1] * order
    value = 0
    for index in range(count):
        bit = stages[order - 1] ^ stages[tap - 1]
        stages = [bit] + stages[:-1]
        value |= (bit ^ invert) << index
    return value


def test_bench_first_bits_from_the_polynomials():
    from sst_tx.prbs import prbs

    # the same stepping gives sst_tx.prbs for PRBS7
    assert first_bits(7, 6, 64) == sum(int(bit) << index for index, bit in enumerate(prbs(7, 64)))
    text = (ROOT / "rtl" / "tb" / "tx_digital_tb.sv").read_text()
    found = {int(index): int(value.replace("_", ""), 16)
             for index, value in re.findall(r"expected\[(\d)\] = 128'h([0-9a-f_]+);", text)}
    expected = {2 * row + invert: first_bits(order, tap, 128, invert)
                for row, (order, tap) in enumerate(((15, 14), (31, 28))) for invert in (0, 1)}
    assert found == expected


# planted checker and decode faults, each with a failure line of its own in the logic bench
CHECKER_FAULTS = {
    "decode_registered_codes": r"^FAIL: codes 42/27 setting 6: enables [01]{21} are not the row of the codes$",
    "chk_fixed_constant_word": r"^FAIL: dead loopback FIXED 0000: checker locked$",
    "lock_lost_never_set": r"^FAIL: bit slip PRBS7: lock loss not flagged$",
    "gen_invert_ignored": r"^FAIL: first bits PRBS15 inverted: ",
}


def test_logic_bench_catches_checker_and_decode_faults(tmp_path):
    rtl = rtl_copy(tmp_path)
    for name in CHECKER_FAULTS:
        run = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                             capture_output=True, text=True, cwd=tmp_path)
        assert run.returncode == 0, run.stdout + run.stderr
    log, found = logic.run("logic", tmp_path / "run", rtl)
    missed = [name for name, line in CHECKER_FAULTS.items() if not re.search(line, log, re.M)]
    assert missed == []
    assert found["logic.failures"] >= len(CHECKER_FAULTS)
