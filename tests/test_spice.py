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
