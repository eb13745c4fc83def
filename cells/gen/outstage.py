import sys
from schgen import Sheet

TRIMMED = ("15", "8", "4")
FIXED = ("2a", "2b", "1")
WEIGHT = {"15": 15, "8": 8, "4": 4, "2a": 2, "2b": 2, "1": 1}

# trimmed segment devices: s8 values, others scaled by weight
PB = {"15": (22.5, 8), "8": (12.0, 4), "4": (6.0, 2)}
PU = {"15": 0.86, "8": 0.44, "4": 0.18}
NB = {"15": (9.0, 4), "8": (4.8, 2), "4": (2.4, 1)}
NU = {"15": 0.66, "8": 0.355, "4": 0.16}
NU_L = 0.4
TG = {"8": (250, 50), "4": (125, 25), "2a": (90, 18), "2b": (90, 18), "1": (45, 9)}
FP = {"2a": (18.0, 6), "2b": (18.0, 6), "1": (9.0, 3)}
FN = {"2a": (6.2, 2), "2b": (6.2, 2), "1": (3.1, 1)}
SERIES = {"15": (58.67, 7.5), "8": (110.0, 4.0), "4": (220.0, 2.0), "2a": (680.0, 1.0), "2b": (680.0, 1.0), "1": (1360.0, 0.5)}
SHUNT = {"8": (64.6, 4.0), "4": (129.2, 2.0), "2a": (50.0, 4.0), "2b": (50.0, 4.0), "1": (100.0, 2.0)}


def rppd_length(r, w):
    return (r - 70.0 / w) * (w + 0.006) / 260.0


def gate_nets():
    nets = []
    for pad in ("p", "n"):
        for seg in TRIMMED:
            nets += [f"{pad}{seg}_ub"] + [f"{pad}{seg}_u{k}" for k in range(6)]
            nets += [f"{pad}{seg}_db"] + [f"{pad}{seg}_d{k}" for k in range(6)]
            if seg != "15":
                nets += [f"{pad}{seg}_sn", f"{pad}{seg}_sp"]
        for seg in FIXED:
            nets += [f"{pad}{seg}_u", f"{pad}{seg}_d", f"{pad}{seg}_sn", f"{pad}{seg}_sp"]
    return nets


def build():
    s = Sheet("tx_outstage")
    for net in gate_nets():
        s.pin("ipin", net)
    for net in ("txp", "txn", "vddtx", "vss"):
        s.pin("iopin", net)

    for pad, padnet in (("p", "txp"), ("n", "txn")):
        for seg in TRIMMED + FIXED:
            w = WEIGHT[seg]
            leg = 1600.0 / w
            inner = f"{pad}{seg}_i"
            s.heading(f"{padnet} s{seg}, {w}/32 of the pad, {leg:.0f} ohm leg")
            if seg in TRIMMED:
                wb, ngb = PB[seg]
                s.mos("p", f"M{pad}{seg}ub", inner, f"{pad}{seg}_ub", "vddtx", "vddtx", wb, 0.13, ng=ngb,
                      note="pull-up base, sets the fast-corner end of the code range")
                for k in range(6):
                    s.mos("p", f"M{pad}{seg}u{k}", inner, f"{pad}{seg}_u{k}", "vddtx", "vddtx", PU[seg], 0.13, m=2 ** k,
                          note=f"pull-up bit {k}, {2**k} unit{'s' if k else ''} of one LSB")
                wb, ngb = NB[seg]
                s.mos("n", f"M{pad}{seg}db", inner, f"{pad}{seg}_db", "vss", "vss", wb, 0.13, ng=ngb,
                      note="pull-down base, sets the fast-corner end of the code range")
                for k in range(6):
                    s.mos("n", f"M{pad}{seg}d{k}", inner, f"{pad}{seg}_d{k}", "vss", "vss", NU[seg], NU_L, m=2 ** k,
                          note=(f"pull-down bit 0, long L keeps the LSB above minimum width" if k == 0 else
                                f"pull-down bit {k}, {2**k} units of one LSB"))
            else:
                wp, ngp = FP[seg]
                s.mos("p", f"M{pad}{seg}u", inner, f"{pad}{seg}_u", "vddtx", "vddtx", wp, 0.13, ng=ngp,
                      note="pull-up, 15% of the untrimmed leg")
                wn, ngn = FN[seg]
                s.mos("n", f"M{pad}{seg}d", inner, f"{pad}{seg}_d", "vss", "vss", wn, 0.13, ng=ngn,
                      note="pull-down, 15% of the untrimmed leg")
            r, rw = SERIES[seg]
            s.res("rppd", f"R{pad}{seg}", inner, padnet, "vss", rw, rppd_length(r, rw),
                  note=f"series {r:.0f} ohm, {100*r/leg:.0f}% of the leg, 0.375 mA/um at full swing")
            if seg in SHUNT:
                r, rw = SHUNT[seg]
                node = f"{pad}{seg}_h"
                s.res("rppd", f"R{pad}{seg}h", inner, node, "vss", rw, rppd_length(r, rw),
                      note=f"shunt {r:.0f} ohm, completes the shunt leg to {leg:.0f} ohm at tt")
                wt, ngt = TG[seg]
                s.mos("n", f"M{pad}{seg}sn", node, f"{pad}{seg}_sn", "vmid", "vss", wt, 0.13, ng=ngt,
                      note="shunt gate, under 20% of the shunt leg at slow")
                s.mos("p", f"M{pad}{seg}sp", node, f"{pad}{seg}_sp", "vmid", "vddtx", wt, 0.13, ng=ngt,
                      note="equal to the NMOS, both half on at vmid")
                s.wire_cap(f"C{pad}{seg}h", node, "vss", 5, "wire-load estimate, shunt node")
            s.wire_cap(f"C{pad}{seg}i", inner, "vss", 10 if seg in TRIMMED else 5,
                       "wire-load estimate, inner node")
        s.wire_cap(f"C{pad}pad", padnet, "vss", 30, "wire-load estimate, resistors to pad")

    s.heading("vmid")
    s.res("rhigh", "Rmidt", "vddtx", "vmid", "vss", 0.5, (20000 - 320) * 0.46 / 1360,
          note="20 kohm, holds vmid while no segment shunts")
    s.res("rhigh", "Rmidb", "vmid", "vss", "vss", 0.5, (20000 - 320) * 0.46 / 1360, note="20 kohm")
    s.cmim("Cmid1", "vmid", "vss", 39, 39, note="2.28 pF, two give 4.1 pF at cap bcs")
    s.cmim("Cmid2", "vmid", "vss", 39, 39, note="2.28 pF")
    s.wire_cap("Cmidw", "vmid", "vss", 20, "wire-load estimate, vmid between the pads")
    return s


if __name__ == "__main__":
    sheet = build()
    sheet.write(sys.argv[1], "outstage.py")
    print(sheet.devices, "devices")
