import sys
from schgen import Sheet, Logic

# sizes in um (NMOS, PMOS)
STATIC = (0.3, 0.45)
SEL = (0.5, 1.0)
IN_A = (1.2, 2.4)
IN_S = (1.0, 2.0)
IN_TG = (1.0, 2.0)
IN_MID = (1.2, 2.4)
IN_RAIL = (2.5, 5.0)
KEEP = (0.5, 1.0)
FUNC_W = 1.2
MUX_TG = (0.8, 1.6)
SPLIT_0 = (0.8, 1.6)
SPLIT_A = (1.0, 2.0)
SPLIT_TG = (1.0, 2.0)
OUT = (2.5, 5.0)
OUT_KEEP = (0.4, 0.8)
LATE = (0.8, 1.6)

# data functions of the two rails
FUNCS = {
    "f1": ("nand", ("dmn", "vdd")),        # dm
    "f2": ("nand", ("dmt", "vdd")),        # not dm
    "f3": ("nor", ("dmn", "dpt")),         # dm and not dp
    "f4": ("nand", ("dmn", "dpt")),        # dm or not dp
    "f5": ("nor", ("dmt", "dpn")),         # dp and not dm
    "f6": ("nand", ("dmt", "dpn")),        # dp or not dm
    "f7": ("aoi", ("dmt", "dpn", "dmn", "dpt")),  # dm xnor dp
}
FUNC_NOTE = {"f1": "dm, gate matches the others", "f2": "not dm, gate matches the others",
             "f3": "transition to 1", "f4": "not a transition to 0", "f5": "transition to 0",
             "f6": "not a transition to 1", "f7": "non-transition bit"}

# request: (function or rail, static select) pairs, exactly one select high
MUX = {
    "pu": (("f1", "a"), ("f3", "sd"), ("f4", "u"), ("vss", "off")),
    "pd": (("f2", "a"), ("f5", "su"), ("f6", "d"), ("vss", "off")),
    "sh": (("f7", "s"), ("vss", "nos")),
}

BAR = {"s": "nos", "nos": "s"}


def build():
    s = Sheet("tx_segctl")
    g = Logic(s)
    outs = ["pu", "pub", "pd", "pdb", "sh", "shb"]
    for net in ("dm", "dp", "m0", "m1", "m2", "en"):
        s.pin("ipin", net)
    for net in outs + [f"{o}_l" for o in outs]:
        s.pin("opin", net)
    for net in ("vdd", "vss"):
        s.pin("iopin", net)

    s.heading("mode decode (static)")
    n, p = STATIC
    for k in range(3):
        g.inv(f"mb{k}", f"m{k}", f"mb{k}", n, p, "static, minimum")
    g.inv("enb", "en", "enb", n, p, "static, minimum")
    for name, ins in (("xa", ("mb2", "mb1", "m0")), ("xs", ("mb2", "m1", "mb0")),
                      ("xu", ("mb2", "m1", "m0")), ("xd", ("m2", "mb1", "mb0"))):
        g.nand(name, ins, name, n * 2, p, "static, minimum")
    for name, x in (("a", "xa"), ("s", "xs"), ("u", "xu"), ("d", "xd")):
        g.nor(f"{name}g", (x, "enb"), name, n, p * 2, "static, minimum")
    n, p = SEL
    for name in ("a", "u", "d"):
        g.inv(f"{name}i", name, f"{name}_b", n, p, "static select, drives mux gates")
    g.nor("sdg", ("s", "d"), "sd_b", n, p * 2, "static select, drives mux gates")
    g.inv("sdi", "sd_b", "sd", n, p, "static select, drives mux gates")
    g.nor("sug", ("s", "u"), "su_b", n, p * 2, "static select, drives mux gates")
    g.inv("sui", "su_b", "su", n, p, "static select, drives mux gates")
    g.nor("o1", ("a", "s"), "o1", STATIC[0], STATIC[1] * 2, "static, minimum")
    g.nor("o2", ("u", "d"), "o2", STATIC[0], STATIC[1] * 2, "static, minimum")
    g.nand("offg", ("o1", "o2"), "off_b", n, p, "static select, drives mux gates")
    g.inv("offi", "off_b", "off", n, p, "static select, drives mux gates")
    g.inv("nosi", "s", "nos", n, p, "static select, drives mux gates")

    s.heading("data rails")
    for x in ("dm", "dp"):
        g.inv(f"{x}a", x, f"{x}1", *IN_A, "input, about 6 fF on the serializer")
        g.inv(f"{x}s", f"{x}1", f"{x}2", *IN_S, "splits the phases")
        s.mos("n", f"M{x}tn", f"{x}3", "vdd", f"{x}1", "vss", IN_TG[0], 0.13,
              note="pass gate matches the splitting inverter")
        s.mos("p", f"M{x}tp", f"{x}3", "vss", f"{x}1", "vdd", IN_TG[1], 0.13, note="pass gate PMOS, twice the NMOS")
        g.inv(f"{x}mn", f"{x}2", f"{x}4", *IN_MID, "fanout 3")
        g.inv(f"{x}mt", f"{x}3", f"{x}5", *IN_MID, "fanout 3")
        g.inv(f"{x}rt", f"{x}4", f"{x}t", *IN_RAIL, "true rail, four gate inputs")
        g.inv(f"{x}rn", f"{x}5", f"{x}n", *IN_RAIL, "complement rail, four gate inputs")
        g.inv(f"{x}kn", f"{x}t", f"{x}n", *KEEP, "cross-coupling aligns the rails")
        g.inv(f"{x}kt", f"{x}n", f"{x}t", *KEEP, "cross-coupling aligns the rails")

    s.heading("data functions")
    w = FUNC_W
    for name, (kind, ins) in FUNCS.items():
        note = FUNC_NOTE[name]
        if kind == "nand":
            g.nand(name, ins, name, 2 * w, 2 * w, note + ", 2-stack", pnote="equal to the stack")
        elif kind == "nor":
            g.nor(name, ins, name, w, 4 * w, note, pnote="2-stack, equal to the NMOS")
        else:
            a1, b1, a2, b2 = ins
            mid = f"{name}_m"
            for i, (x, y) in enumerate(((a1, b1), (a2, b2))):
                s.mos("n", f"M{name}n{i}a", name, x, f"{name}_n{i}", "vss", 2 * w, 0.13, note=note + ", 2-stack")
                s.mos("n", f"M{name}n{i}b", f"{name}_n{i}", y, "vss", "vss", 2 * w, 0.13, note="2-stack, as above")
            s.mos("p", f"M{name}p0a", mid, a1, "vdd", "vdd", 4 * w, 0.13, note="2-stack PMOS, equal to the NMOS")
            s.mos("p", f"M{name}p0b", mid, b1, "vdd", "vdd", 4 * w, 0.13, note="2-stack PMOS, same width")
            s.mos("p", f"M{name}p1a", name, a2, mid, "vdd", 4 * w, 0.13, note="2-stack PMOS, same width")
            s.mos("p", f"M{name}p1b", name, b2, mid, "vdd", 4 * w, 0.13, note="2-stack PMOS, same width")

    for req, (out, outb) in (("pu", ("pu", "pub")), ("pd", ("pd", "pdb")), ("sh", ("sh", "shb"))):
        s.heading(f"{req}: mode mux, phase splitter, outputs")
        wn, wp = MUX_TG
        node = f"{req}_m"
        for src, sel in MUX[req]:
            s.mos("n", f"M{req}_{sel}n", node, sel, src, "vss", wn, 0.13, note=f"mux, passes {src} when {sel}")
            s.mos("p", f"M{req}_{sel}p", node, BAR.get(sel, f"{sel}_b"), src, "vdd", wp, 0.13, note="mux PMOS, twice the NMOS for the rising edge")
        g.inv(f"{req}_i0", node, f"{req}_0", *SPLIT_0, "restores the mux output")
        # the complement through two inverters, the true output through a pass gate and one
        g.inv(f"{req}_ia", f"{req}_0", f"{req}_a", *SPLIT_A, "splits the phases")
        s.mos("n", f"M{req}_tn", f"{req}_t", "vdd", f"{req}_0", "vss", SPLIT_TG[0], 0.13,
              note="pass gate matches the splitting inverter")
        s.mos("p", f"M{req}_tp", f"{req}_t", "vss", f"{req}_0", "vdd", SPLIT_TG[1], 0.13,
              note="pass gate PMOS, twice the NMOS")
        g.inv(f"{req}_ot", f"{req}_t", out, *OUT, "two pre-driver inputs and the route")
        g.inv(f"{req}_ob", f"{req}_a", outb, *OUT, "two pre-driver inputs and the route")
        g.inv(f"{req}_kt", out, outb, *OUT_KEEP, "cross-coupling aligns the pair")
        g.inv(f"{req}_kb", outb, out, *OUT_KEEP, "cross-coupling aligns the pair")
        # late copies for the staggered segments, one inverter behind the other phase
        g.inv(f"{out}_l", outb, f"{out}_l", *LATE, "one stage behind, two pre-driver inputs and the route")
        g.inv(f"{outb}_l", out, f"{outb}_l", *LATE, "one stage behind, two pre-driver inputs and the route")
    return s


if __name__ == "__main__":
    sheet = build()
    sheet.write(sys.argv[1], "segctl.py")
    print(sheet.devices, "devices")
