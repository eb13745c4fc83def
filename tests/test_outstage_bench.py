"""Measurements of the tx_outstage bench on known tables, reflections and records."""

import math
import sys

import numpy as np
import pytest

from sst_tx import drivestate, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import outstage  # noqa: E402

VDD = 1.2
HOLD_LEVEL = VDD / 2


# code search

def pad_row(z_up, z_down, vddtx=1.195):
    """Voltage and hold-source current of a pad pulled up through z_up, and of one pulled down
    through z_down, each held through 50 ohm to vdd/2."""
    hold = outstage.TARGET_OHM
    up = HOLD_LEVEL + (vddtx - HOLD_LEVEL) * hold / (hold + z_up)
    down = HOLD_LEVEL * z_down / (hold + z_down)
    return up, down, vddtx, (up - HOLD_LEVEL) / hold, (down - HOLD_LEVEL) / hold


def known_rows(up_ohm, down_ohm, skew=0.0):
    """Rows of the code search for impedance tables, txn's legs skew ohm above txp's."""
    rows = {}
    for code in outstage.CODES:
        vp, vn, vddtx, ip, in_ = pad_row(up_ohm(code), down_ohm(code) + skew)
        rows[("p", code)] = (vp, vn, vddtx, ip, in_)
        vn, vp, vddtx, in_, ip = pad_row(up_ohm(code) + skew, down_ohm(code))
        rows[("n", code)] = (vp, vn, vddtx, ip, in_)
    return rows


def conductance_table(base_ohm, lsb_ohm):
    """Impedance of a base leg and binary fingers, each code adding the same conductance."""
    return lambda code: 1 / (1 / base_ohm + code / lsb_ohm)


def test_code_tables_of_known_legs():
    up = conductance_table(80.0, 3000.0)
    down = conductance_table(70.0, 5000.0)
    ups, downs, pads = outstage.code_tables(known_rows(up, down, skew=1.0))
    assert ups[0] == pytest.approx(80.5, rel=1e-9)
    assert downs[63] == pytest.approx(down(63) + 0.5, rel=1e-9)
    txp_pu, txn_pu, txp_pd, txn_pd = pads[17]
    assert txp_pu == pytest.approx(up(17), rel=1e-9)
    assert txn_pu == pytest.approx(up(17) + 1.0, rel=1e-9)
    assert txp_pd == pytest.approx(down(17), rel=1e-9)
    assert txn_pd == pytest.approx(down(17) + 1.0, rel=1e-9)


def test_nearest_codes_from_both_sides():
    # 1/50 = 1/80 + k/3000 at k = 22.5, and 23 (49.59 ohm) is nearer than 22 (50.42 ohm);
    # 1/50 = 1/70 + k/5000 at k = 28.6, and 29 (49.79 ohm) is nearer than 28 (50.29 ohm)
    ups, downs, _ = outstage.code_tables(known_rows(conductance_table(80.0, 3000.0),
                                                    conductance_table(70.0, 5000.0)))
    assert outstage.nearest_codes(ups, downs) == (23, 29)
    # 1/50 = 1/75 + k/2000 at k = 13.33, and 13 (50.42 ohm) is nearer than 14 (49.18 ohm)
    ups, downs, _ = outstage.code_tables(known_rows(conductance_table(75.0, 2000.0),
                                                    conductance_table(75.0, 2000.0)))
    assert outstage.nearest_codes(ups, downs) == (13, 13)


def test_nearest_code_ties_to_the_lower_code():
    table = {code: 80.5 - code for code in outstage.CODES}
    assert (table[30], table[31]) == (50.5, 49.5)
    assert outstage.nearest_codes(table, table) == (30, 30)


def test_nearest_code_refuses_a_rising_table():
    table = {code: 30.0 + code for code in outstage.CODES}
    with pytest.raises(drivestate.StateError):
        outstage.nearest_codes(table, table)


def test_leg_impedances_need_pads_that_drive_against_their_holds():
    row = pad_row(50.0, 50.0)
    assert outstage.leg_impedances(row, "p") == pytest.approx((50.0, 50.0), rel=1e-9)
    vp, vn, vddtx, ip, in_ = row
    with pytest.raises(outstage.OutstageError):
        outstage.leg_impedances((vp, vn, vddtx, -ip, in_), "p")
    # the same row read with the pads swapped has both currents the wrong way
    with pytest.raises(outstage.OutstageError):
        outstage.leg_impedances(row, "n")


def write_codes(path, rows, skip=None, extra=""):
    lines = ["# state code v(txp) v(txn) v(vddtx) i(vholdp) i(vholdn)"]
    for (pad, code), values in rows.items():
        if (pad, code) != skip:
            lines.append(f"{pad} {code} " + " ".join(f"{value:.9g}" for value in values))
    path.write_text("\n".join(lines) + "\n" + extra)


def test_read_codes_round_trip(tmp_path):
    rows = known_rows(conductance_table(80.0, 3000.0), conductance_table(70.0, 5000.0))
    write_codes(tmp_path / "codes.txt", rows)
    read = outstage.read_codes(tmp_path / "codes.txt")
    assert read[("n", 40)] == pytest.approx(rows[("n", 40)], rel=1e-8)


def test_read_codes_refuses_missing_or_garbled_records(tmp_path):
    rows = known_rows(conductance_table(80.0, 3000.0), conductance_table(70.0, 5000.0))
    path = tmp_path / "codes.txt"
    with pytest.raises(outstage.OutstageError):
        outstage.read_codes(path)
    write_codes(path, rows, skip=("n", 63))
    with pytest.raises(outstage.OutstageError):
        outstage.read_codes(path)
    write_codes(path, rows, extra="p 3 0.8 0.3 1.19 0.004\n")
    with pytest.raises(outstage.OutstageError):
        outstage.read_codes(path)
    write_codes(path, rows, extra="p 3 0.8 0.3 1.19 0.004 nan\n")
    with pytest.raises(outstage.OutstageError):
        outstage.read_codes(path)
    write_codes(path, rows, extra="p 3 0.8 0.3 1.19 0.004 v(txp)\n")
    with pytest.raises(outstage.OutstageError):
        outstage.read_codes(path)


# drive state

def test_gate_levels_of_known_codes():
    levels = outstage.gate_levels("p", 0b000101, 0b110000)
    assert set(levels) == set(outstage.GATE_PINS)
    # txp pulls up on bits 0 and 2 and the base, its pull-down is off
    assert [levels[f"p15_u{bit}"] for bit in range(6)] == [0, 1, 0, 1, 1, 1]
    assert levels["p15_ub"] == 0 and levels["p2a_u"] == 0
    assert levels["p8_db"] == 0 and levels["p8_d5"] == 0 and levels["p1_d"] == 0
    # txn pulls down on bits 4 and 5 and the base, its pull-up is off
    assert [levels[f"n4_d{bit}"] for bit in range(6)] == [0, 0, 0, 0, 1, 1]
    assert levels["n4_db"] == 1 and levels["n1_d"] == 1
    assert levels["n15_ub"] == 1 and levels["n15_u0"] == 1 and levels["n2b_u"] == 1
    # shunt gates off on both pads
    for pad in ("p", "n"):
        for segment in ("8", "4", "2a", "2b", "1"):
            assert (levels[f"{pad}{segment}_sn"], levels[f"{pad}{segment}_sp"]) == (0, 1)
    reverse = outstage.gate_levels("n", 0b000101, 0b110000)
    assert reverse["n15_u0"] == 0 and reverse["p4_d5"] == 1 and reverse["p15_ub"] == 1


def test_alter_lines_move_only_the_changed_gates():
    before = outstage.gate_levels("p", 0, 0)
    after = outstage.gate_levels("p", 1, 0)
    expected = [f"alter vg_p{segment}_u0 dc = 0" for segment in ("15", "8", "4")]
    assert outstage.alter_lines(VDD, before, after) == expected
    lines = outstage.alter_lines(VDD, after, outstage.gate_levels("n", 1, 0))
    assert "alter vg_p15_ub dc = 1.2" in lines and "alter vg_n15_u0 dc = 0" in lines
    assert not any("_sn " in line or "_sp " in line for line in lines)


def test_gate_levels_refuse_bad_codes_and_pads():
    for code in (-1, 64, 2.0, True, None):
        with pytest.raises(outstage.OutstageError):
            outstage.gate_levels("p", code, 0)
        with pytest.raises(outstage.OutstageError):
            outstage.gate_levels("p", 0, code)
    with pytest.raises(outstage.OutstageError):
        outstage.gate_levels("txp", 0, 0)


def test_code_deck_visits_every_code_in_both_states(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = outstage.code_deck("tt", header, netlist, VDD, "codes.txt")
    assert text.count("\nop\n") == 2 * len(outstage.CODES)
    assert "echo \"p 63 " in text and "echo \"n 0 " in text
    assert f"rsupply supply vddtx {outstage.SUPPLY_OHM:g}" in text
    assert "rg_p8_sn p8_sn_src p8_sn 20" in text and "rg_n15_u3 n15_u3_src n15_u3 200" in text


def test_ports_match_the_netlist(tmp_path):
    path = spice.NETLIST_DIR / "tx_outstage.spice"
    if not path.exists():
        pytest.fail(f"{path} missing: run make netlists")
    assert outstage.subckt_ports(path) == outstage.PORTS
    other = tmp_path / "other.spice"
    other.write_text(".subckt tx_driver a b\n.ends\n")
    with pytest.raises(outstage.OutstageError):
        outstage.subckt_ports(other)


# return loss

def port_voltage(frequency, impedance):
    """Differential pad voltage of a load under 1 V behind the 100 ohm port."""
    return np.broadcast_to(impedance / (impedance + outstage.REFERENCE_OHM), np.shape(frequency))


FREQUENCY = np.linspace(outstage.START, outstage.STOP, 126)


def test_return_loss_of_known_loads():
    # 50 ohm of pure resistance at each pad matches the port
    loss, _ = outstage.return_loss(FREQUENCY, port_voltage(FREQUENCY, 100.0))
    assert loss == math.inf
    # 100 ohm at each pad reflects +1/3 and 25 ohm reflects -1/3: both 9.54 dB
    for pad_ohm in (100.0, 25.0):
        loss, _ = outstage.return_loss(FREQUENCY, port_voltage(FREQUENCY, 2 * pad_ohm))
        assert loss == pytest.approx(20 * math.log10(3), abs=1e-9)
    # 60 ohm across the pads reflects 0.25: 12.04 dB
    loss, _ = outstage.return_loss(FREQUENCY, port_voltage(FREQUENCY, 60.0))
    assert loss == pytest.approx(12.0412, abs=1e-4)


def test_return_loss_of_a_capacitive_load_is_worst_at_the_top():
    matched = 100 / (1 + 1j * 2 * np.pi * FREQUENCY * 100e-15 * 100)
    loss, at = outstage.return_loss(FREQUENCY, port_voltage(FREQUENCY, matched))
    x = 2 * np.pi * outstage.STOP * 100e-15 * 100
    assert loss == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-6)
    assert at == pytest.approx(outstage.STOP)


def test_reflection_sign_of_known_loads():
    s11 = outstage.reflection(FREQUENCY, port_voltage(FREQUENCY, 200.0))
    assert s11 == pytest.approx(np.full(FREQUENCY.size, 1 / 3))
    s11 = outstage.reflection(FREQUENCY, port_voltage(FREQUENCY, 50.0))
    assert s11 == pytest.approx(np.full(FREQUENCY.size, -1 / 3))


def test_impedance_keeps_the_reflection_sign():
    assert outstage.impedance(port_voltage(1.0, 200.0)) == pytest.approx(200.0)
    assert outstage.impedance(port_voltage(1.0, 50.0)) == pytest.approx(50.0)
    with pytest.raises(outstage.OutstageError):
        outstage.impedance(1.0)


def test_worst_state_in_both_orders():
    assert outstage.worst_state({"drive_high": (14.0, 1e9), "drive_low": (11.0, 1.2e9)}) == "drive_low"
    assert outstage.worst_state({"drive_low": (14.0, 1e9), "drive_high": (11.0, 1.2e9)}) == "drive_high"
    with pytest.raises(outstage.OutstageError):
        outstage.worst_state({})


def test_return_loss_refuses_short_or_garbled_sweeps():
    good = port_voltage(FREQUENCY, 60.0)
    short = np.linspace(outstage.START, 1.0e9, 100)
    with pytest.raises(outstage.OutstageError):
        outstage.return_loss(short, port_voltage(short, 60.0))
    bad = good.copy()
    bad[4] = np.nan
    with pytest.raises(outstage.OutstageError):
        outstage.return_loss(FREQUENCY, bad)
    with pytest.raises(outstage.OutstageError):
        outstage.return_loss(FREQUENCY[::-1], good)
    with pytest.raises(outstage.OutstageError):
        outstage.return_loss(FREQUENCY, good[:-1])
    # a pad voltage above the source's is no passive load
    with pytest.raises(outstage.OutstageError):
        outstage.return_loss(FREQUENCY, np.full(FREQUENCY.size, 1.2 + 0j))


def write_ac(path, columns, rows=FREQUENCY.size):
    vdiff = port_voltage(FREQUENCY, 60.0 + 10j)
    values = {"frequency": FREQUENCY, "re(vdiff)": vdiff.real, "im(vdiff)": vdiff.imag}
    lines = [" ".join(columns)]
    for index in range(rows):
        lines.append(" ".join(f"{values[name][index]:.9e}" for name in columns))
    path.write_text("\n".join(lines) + "\n")


def test_read_ac_round_trip(tmp_path):
    write_ac(tmp_path / "ac.txt", ["frequency", "re(vdiff)", "im(vdiff)"])
    frequency, vdiff = outstage.read_ac(tmp_path / "ac.txt")
    assert frequency == pytest.approx(FREQUENCY, rel=1e-8)
    assert outstage.impedance(vdiff[0]) == pytest.approx(60.0 + 10j, rel=1e-7)


def test_read_ac_refuses_missing_or_garbled_files(tmp_path):
    path = tmp_path / "ac.txt"
    with pytest.raises(outstage.OutstageError):
        outstage.read_ac(path)
    write_ac(path, ["frequency", "re(vdiff)"])
    with pytest.raises(outstage.OutstageError):
        outstage.read_ac(path)
    write_ac(path, ["frequency", "re(vdiff)", "im(vdiff)"], rows=1)
    with pytest.raises(outstage.OutstageError):
        outstage.read_ac(path)
    write_ac(path, ["frequency", "re(vdiff)", "im(vdiff)"])
    path.write_text(path.read_text().replace("e+07", "e+0x", 1))
    with pytest.raises(outstage.OutstageError):
        outstage.read_ac(path)
    write_ac(path, ["frequency", "re(vdiff)", "im(vdiff)"])
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(outstage.OutstageError):
        outstage.read_ac(path)
