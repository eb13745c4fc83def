import sys
from schgen import Sheet, Logic

GATE_FF_PER_UM = 1.6      # L = 0.13 um gate, at the switching point
GATE_FF_PER_UM_LONG = 4.6  # L = 0.4 um gate
FF_PER_UM_DRIVE = 10.0
SKEW = 0.8     # load per um of NMOS-equivalent drive in a final gate
WIRE_FINGER = 4
WIRE_SHUNT = 10
FANOUT = 4.0


def r(x):
    return max(0.15, round(x * 20) / 20)


def final_nand(load):
    s_ = load / FF_PER_UM_DRIVE
    return r(2 * s_), r(2.5 * s_)


def final_nor(load):
    s_ = load / FF_PER_UM_DRIVE
    return r(1.5 * s_), r(4 * s_)


def nand_in(wn, wp):
    return (wn + wp) * GATE_FF_PER_UM


def inv_for(load, weak=None):
    # an inverter whose input is load / FANOUT, PMOS twice the NMOS; the weak
    # device slows the edge that turns a finger on
    cin = load / FANOUT
    wn = cin / (3 * GATE_FF_PER_UM)
    wp = 2 * wn
    if weak == "n":
        wn *= SKEW
    elif weak == "p":
        wp *= SKEW
    return r(wn), r(wp)


def inv_in(wn, wp):
    return (wn + wp) * GATE_FF_PER_UM


def build(trimmed):
    name = "tx_predrv_trim" if trimmed else "tx_predrv_fixed"
    s = Sheet(name)
    g = Logic(s)
    ins = ["up", "dnb", "sh", "shb"]
    if trimmed:
        ins += [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)]
    for net in ins:
        s.pin("ipin", net)
    if trimmed:
        outs = ["ub"] + [f"u{k}" for k in range(6)] + ["db"] + [f"d{k}" for k in range(6)] + ["sn", "sp"]
    else:
        outs = ["u", "d", "sn", "sp"]
    for net in outs:
        s.pin("opin", net)
    for net in ("vdd", "vss"):
        s.pin("iopin", net)

    # loads: s15 fingers and the s8 shunt gate for the trimmed cell, s2 for the fixed one
    if trimmed:
        up_loads = {"ub": 22.5 * GATE_FF_PER_UM}
        up_loads.update({f"u{k}": 0.86 * 2 ** k * GATE_FF_PER_UM for k in range(6)})
        dn_loads = {"db": 9.0 * GATE_FF_PER_UM}
        dn_loads.update({f"d{k}": 0.66 * 2 ** k * GATE_FF_PER_UM_LONG for k in range(6)})
        tg_load = 250 * GATE_FF_PER_UM
        what = "s15 finger"
    else:
        up_loads = {"u": 18.0 * GATE_FF_PER_UM}
        dn_loads = {"d": 6.2 * GATE_FF_PER_UM}
        tg_load = 90 * GATE_FF_PER_UM
        what = "s2 finger"

    s.heading("pull-up fingers")
    total = 0
    finals = {}
    for out, load in up_loads.items():
        wn, wp = final_nand(load + WIRE_FINGER)
        finals[out] = (wn, wp)
        total += nand_in(wn, wp)
    wn2, wp2 = inv_for(total, "p")
    wn1, wp1 = inv_for(inv_in(wn2, wp2), "n")
    g.inv("tu1", "up", "up1", wn1, wp1, "taper, weak NMOS delays the turn-on", pnote="taper, fanout 4")
    g.inv("tu2", "up1", "up2", wn2, wp2, "taper, fanout 4 into the finger NANDs", pnote="weak PMOS delays the turn-on")
    for out, (wn, wp) in finals.items():
        code = "vdd" if out in ("ub", "u") else f"pu{out[1]}"
        g.nand(out, ("up2", code), out, wn, wp, f"{what} gate {up_loads[out]:.0f} fF",
               pnote="wide so the finger turns off first")
        s.wire_cap(f"C{out}", out, "vss", WIRE_FINGER, "wire-load estimate, route to the finger gate")

    s.heading("pull-down fingers")
    if trimmed:
        for k in range(6):
            g.inv(f"pdb{k}", f"pd{k}", f"pdb{k}", 0.3, 0.45, "static code inverter, minimum")
    total = 0
    finals = {}
    for out, load in dn_loads.items():
        wn, wp = final_nor(load + WIRE_FINGER)
        finals[out] = (wn, wp)
        total += nand_in(wn, wp)
    wn2, wp2 = inv_for(total, "n")
    wn1, wp1 = inv_for(inv_in(wn2, wp2), "p")
    g.inv("td1", "dnb", "dn1", wn1, wp1, "taper, fanout 4", pnote="weak PMOS delays the turn-on")
    g.inv("td2", "dn1", "dn2", wn2, wp2, "weak NMOS delays the turn-on", pnote="taper, fanout 4 into the finger NORs")
    for out, (wn, wp) in finals.items():
        code = "vss" if out in ("db", "d") else f"pdb{out[1]}"
        g.nor(out, ("dn2", code), out, wn, wp, f"{what} gate {dn_loads[out]:.0f} fF, wide so it turns off first",
              pnote="2-stack sets the turn-on")
        s.wire_cap(f"C{out}", out, "vss", WIRE_FINGER, "wire-load estimate, route to the finger gate")

    s.heading("shunt gate")
    load = tg_load + WIRE_SHUNT
    sp_ = load / FF_PER_UM_DRIVE
    # sp: turn-on pulls down, turn-off pulls up fast; sn the other way round
    wn3p, wp3p = r(sp_), r(2.5 * sp_)
    wn3n, wp3n = r(1.5 * sp_), r(2 * sp_)
    for tag, src, (wn3, wp3), out, weak in (("s", "sh", (wn3p, wp3p), "sp", "np"), ("t", "shb", (wn3n, wp3n), "sn", "pn")):
        wn2, wp2 = inv_for(inv_in(wn3, wp3), weak[1])
        wn1, wp1 = inv_for(inv_in(wn2, wp2), weak[0])
        w1 = {"n": ("weak NMOS delays the turn-on", "taper, fanout 4"), "p": ("taper, fanout 4", "weak PMOS delays the turn-on")}
        g.inv(f"t{tag}1", src, f"{tag}x1", wn1, wp1, w1[weak[0]][0], pnote=w1[weak[0]][1])
        g.inv(f"t{tag}2", f"{tag}x1", f"{tag}x2", wn2, wp2, w1[weak[1]][0], pnote=w1[weak[1]][1])
        g.inv(f"t{tag}3", f"{tag}x2", out, wn3, wp3,
              f"shunt gate {tg_load:.0f} fF" + (", NMOS sets the turn-on" if out == "sp" else ", NMOS turns it off fast"),
              pnote=("PMOS turns it off fast" if out == "sp" else "PMOS sets the turn-on"))
        s.wire_cap(f"C{out}", out, "vss", WIRE_SHUNT, "wire-load estimate, route to the shunt gate")
    return s


if __name__ == "__main__":
    for trimmed in (True, False):
        sheet = build(trimmed)
        path = sys.argv[1] + ("/tx_predrv_trim.sch" if trimmed else "/tx_predrv_fixed.sch")
        sheet.write(path, "predrv.py")
        print(path, sheet.devices, "devices")
