import pytest

from sst_tx import spice

LOG = """Circuit: * lane
OSDI(debug) n.xdrv.xout.xrp8h.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
OSDI(debug) n.xdrv.xout.xrp8h.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
WARNING: V(i1,c) voltage is greater than specified by vmax
Warning: gmin stepping failed
WARNING: Ip1 current density is greater than specified by jmax
  WARNING: V(i1,c) voltage is greater than specified by vmax
errors = 0
"""


def test_known_resistor_warnings_are_counted_apart():
    known, others = spice.warnings(LOG)
    assert known == 4
    assert others == ["Warning: gmin stepping failed",
                      "WARNING: Ip1 current density is greater than specified by jmax"]


def test_another_osdi_warning_is_not_known():
    known, others = spice.warnings("OSDI(debug) n.x1.xm1: WARNING: Ip1 current density is greater than specified by jmax\n")
    assert known == 0
    assert others == ["OSDI(debug) n.x1.xm1: WARNING: Ip1 current density is greater than specified by jmax"]


def test_a_changed_text_is_not_known():
    known, others = spice.warnings("WARNING: V(i1,c) voltage is greater than specified by vmax!\n")
    assert known == 0
    assert len(others) == 1


def test_empty_log_has_no_warnings():
    assert spice.warnings("") == (0, [])


def test_schematic_unless_drawn_is_asked(monkeypatch):
    monkeypatch.delenv("SST_TX_DRAWN", raising=False)
    assert spice.cell_netlist("tx_outstage") == spice.NETLIST_DIR / "tx_outstage.spice"
    assert "rshunt" not in spice.header("tt")
    monkeypatch.setenv("SST_TX_DRAWN", "0")
    assert spice.cell_netlist("tx_outstage") == spice.NETLIST_DIR / "tx_outstage.spice"


def test_drawn_block_takes_its_extraction(monkeypatch, tmp_path):
    extraction = tmp_path / "tx_outstage.spice"
    extraction.write_text(".subckt tx_outstage a b\n.ends\n")
    monkeypatch.setitem(spice.DRAWN, "tx_outstage", extraction)
    monkeypatch.setenv("SST_TX_DRAWN", "1")
    assert spice.cell_netlist("tx_outstage") == extraction
    assert spice.cell_netlist("tx_clkbuf") == spice.NETLIST_DIR / "tx_clkbuf.spice"
    assert spice.DRAWN_OPTIONS in spice.header("slow")
    extraction.unlink()
    with pytest.raises(spice.SimulationError):
        spice.cell_netlist("tx_outstage")


def test_garbled_drawn_switch_fails(monkeypatch):
    monkeypatch.setenv("SST_TX_DRAWN", "yes")
    with pytest.raises(spice.SimulationError):
        spice.cell_netlist("tx_outstage")


def test_header_at_another_temperature(tmp_path, monkeypatch):
    header = tmp_path / "given.spice"
    header.write_text("* corner tt\n.lib models mos_tt\n.temp 25\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spice.header_at("tt", tmp_path, None) == header
    moved = spice.header_at("tt", tmp_path, -40)
    assert ".temp -40\n" in moved.read_text() and ".temp 25" not in moved.read_text()
    assert ".lib models mos_tt" in moved.read_text()
    assert spice.header_temp(moved) == "-40"
    header.write_text("* corner tt\n.param vdd=1.2\n")
    with pytest.raises(spice.SimulationError):
        spice.header_at("tt", tmp_path, 105)
