#!/usr/bin/env python3
"""Start-up trim always-on cells netlist generator"""

from netlist import NFET, PFET, generate, mosfet

BITS = 5
RESET_CODE = 16

# Logic device: an off lvt PMOS of 0.42/2 leaks 0.3 nA at ff_hot, of 0.42/20 15 pA
W = 0.42
L = 20

# Output driver width: a pin or a wide net, still 20 um long
W_OUT = 1
# Driver width of a select line that fans out to the five bits
W_DRIVE = 2

# Header: standard-threshold PMOS (see the header's comment)
HEADER = "sky130_fd_pr__pfet_01v8"


def n(name, d, g, s, width=W, length=L):
    return mosfet(name, d, g, s, "vss", NFET, width, length)


def p(name, d, g, s, width=W, length=L):
    return mosfet(name, d, g, s, "vdd", PFET, width, length)


def inv(name, out, a, width=W):
    return [p(f"X{name}P", out, a, "vdd", width), n(f"X{name}N", out, a, "vss", width)]


def nand(name, out, *inputs, width=W):
    """Parallel PMOS, series NMOS; the first input sits next to the output."""
    lines = [p(f"X{name}P{k}", out, a, "vdd", width) for k, a in enumerate(inputs)]
    nodes = [out] + [f"{name.lower()}_n{k}" for k in range(1, len(inputs))] + ["vss"]
    lines += [n(f"X{name}N{k}", nodes[k], a, nodes[k + 1], width) for k, a in enumerate(inputs)]
    return lines


def nor(name, out, *inputs, width=W):
    """Series PMOS, parallel NMOS; the first input sits next to the output."""
    nodes = [out] + [f"{name.lower()}_p{k}" for k in range(1, len(inputs))] + ["vdd"]
    lines = [p(f"X{name}P{k}", nodes[k], a, nodes[k + 1], width) for k, a in enumerate(inputs)]
    lines += [n(f"X{name}N{k}", out, a, "vss", width) for k, a in enumerate(inputs)]
    return lines


def oai21(name, out, a1, a2, b):
    """out = not((a1 or a2) and b)"""
    m, q = f"{name.lower()}_n", f"{name.lower()}_p"
    return [p(f"X{name}PA1", q, a1, "vdd"), p(f"X{name}PA2", out, a2, q), p(f"X{name}PB", out, b, "vdd"),
            n(f"X{name}NA1", out, a1, m), n(f"X{name}NA2", out, a2, m), n(f"X{name}NB", m, b, "vss")]


def aoi21(name, out, a1, a2, b):
    """out = not(a1 and a2 or b)"""
    m, q = f"{name.lower()}_n", f"{name.lower()}_p"
    return [p(f"X{name}PA1", q, a1, "vdd"), p(f"X{name}PA2", q, a2, "vdd"), p(f"X{name}PB", out, b, q),
            n(f"X{name}NA1", out, a1, m), n(f"X{name}NA2", m, a2, "vss"), n(f"X{name}NB", out, b, "vss")]


def mux(name, out, x, y, s, sb):
    """out = not(s ? x : y), with the consensus term x and y: no hazard when s moves between equal inputs."""
    m1, m2, q = f"{name.lower()}_n1", f"{name.lower()}_n2", f"{name.lower()}_p"
    r = f"{name.lower()}_r"
    return [
        p(f"X{name}PX", q, x, "vdd"), p(f"X{name}PS", r, s, "vdd"), p(f"X{name}PY1", q, y, r),
        p(f"X{name}PSB", out, sb, q), p(f"X{name}PY2", out, y, q),
        n(f"X{name}NX", out, x, m1), n(f"X{name}NS", m1, s, "vss"), n(f"X{name}NY1", m1, y, "vss"),
        n(f"X{name}NSB", out, sb, m2), n(f"X{name}NY2", m2, y, "vss"),
    ]


def cinv(name, out, d, en, enb):
    """Clocked inverter: out = not d while en; the enable devices sit next to the output."""
    a, b = f"{name.lower()}_p", f"{name.lower()}_n"
    return [p(f"X{name}PD", a, d, "vdd"), p(f"X{name}PE", out, enb, a),
            n(f"X{name}NE", out, en, b), n(f"X{name}ND", b, d, "vss")]


def cnand(name, out, a, b, en, enb):
    """Clocked NAND keeper: out = not(a and b) while en."""
    q, m1, m2 = f"{name.lower()}_p", f"{name.lower()}_n1", f"{name.lower()}_n2"
    return [p(f"X{name}PE", q, enb, "vdd"), p(f"X{name}PA", out, a, q), p(f"X{name}PB", out, b, q),
            n(f"X{name}NE", out, en, m1), n(f"X{name}NA", m1, a, m2), n(f"X{name}NB", m2, b, "vss")]


def cnor(name, out, a, b, en, enb):
    """Clocked NOR keeper: out = not(a or b) while en."""
    q1, q2, m = f"{name.lower()}_p1", f"{name.lower()}_p2", f"{name.lower()}_n"
    return [p(f"X{name}PE", q1, enb, "vdd"), p(f"X{name}PA", q2, a, q1), p(f"X{name}PB", out, b, q2),
            n(f"X{name}NE", out, en, m), n(f"X{name}NA", m, a, "vss"), n(f"X{name}NB", m, b, "vss")]


def block(comment, lines):
    return ["", *comment.splitlines()] + lines


def rail():
    code = " ".join(f"b{k}" for k in reversed(range(BITS)))
    l_code = " ".join(f"l_code{k}" for k in reversed(range(BITS)))
    dac = " ".join(f"dac{k}" for k in reversed(range(BITS)))
    ports = (f"rst_n cal auto eeg pd {code} {l_code} l_trim_en l_drive_hi l_done l_fault {dac} range trim_en "
             "drive_hi done fault vddl lrst_n vdd vss")
    lines = [
        "* Always-on cells of the start-up trim, on vdd",
        "* req: request latch, set by a rising cal or a release of rst_n while pd = 0, cleared by rst_n = 0",
        "* and by done and not trim_en; the header feeds vddl while req and not pd; lrst_n = rst_n and req",
        "* and not pd and rail_good. Every l_ input reaches a gate only where lrst_n (or trim_en or the",
        "* strobe, both isolated) masks it, so a mid-rail input draws no crowbar current.",
        "* Code path: s follows l_code while trim_en, holds the final code, and takes m (auto ? c : b) while",
        "* no search result waits in it; c, the code latch, takes s after a request that ended with a strobe",
        "* (done and trim_en and auto) and without fault. dac = trim_en or (auto and good) ? s : m.",
        "* Every device is 0.42/20 lvt unless its comment says otherwise: off, it leaks about 0.1 pA at",
        "* tt 27 C and 15 pA at ff_hot. Drivers of a line that fans out to the five bits are 2/20, and",
        "* those of an output pin 1/20, so that the code moves within a few us; they stay 20 um long.",
        f".subckt ibf_trim_rail {ports}",
    ]

    lines += block("* pin inverters", inv("IPD", "pdb", "pd") + inv("IRST", "rst", "rst_n") + inv("IAUTO", "autob", "auto", W_DRIVE))

    # Type out the request path
    lines += block("* cal arm latch: a = 1 once cal has been low while pd = 0; cleared by req, pd or rst\n"
                   "* so that a cal held high across a pd release or a search requests nothing",
                   nor("GASET", "a_set", "cal", "pd") + nor("GARB", "a_rb", "req", "pd", "rst")
                   + oai21("GA", "a_n", "a_set", "a", "a_rb") + inv("IA", "a", "a_n"))
    lines += block("* boot latch: b_boot = 1 while rst_n = 0 (dominant), cleared by req or pd\n"
                   "* so that a release of rst_n during pd requests nothing",
                   nor("GBRB", "bt_rb", "req", "pd") + aoi21("GB", "bt_n", "bt_rb", "bt", "rst") + inv("IB", "bt", "bt_n"))
    lines += block("* request set: pdb and (cal and a or b_boot)",
                   [p("XGSETPP", "set_n", "pdb", "vdd"), p("XGSETPC", "gset_q", "cal", "vdd"),
                    p("XGSETPA", "gset_q", "a", "vdd"), p("XGSETPB", "set_n", "bt", "gset_q"),
                    n("XGSETNP", "set_n", "pdb", "gset_m1"), n("XGSETNC", "gset_m1", "cal", "gset_m2"),
                    n("XGSETNA", "gset_m2", "a", "vss"), n("XGSETNB", "gset_m1", "bt", "vss")]
                   + inv("ISET", "set", "set_n"))
    lines += block("* request clear: done and not trim_en, once the strobe has closed (w_n high),\n"
                   "* so that s and the fault bit hold before the logic is reset",
                   nand("GCLR", "clr_n", "dn", "t_n", "w_n") + inv("ICLR", "clr", "clr_n")
                   + nor("GRRB", "req_rb", "rst", "clr"))
    lines += block("* request latch, reset-dominant", oai21("GREQ", "req_n", "set", "req", "req_rb") + inv("IREQ", "req", "req_n"))
    lines += block("* done = not req", inv("IDONE", "done", "req", W_OUT))

    lines += block(
        "* header: on while req and not pd",
        nand("GHDR", "hdr_on_n", "req", "pdb") + inv("IHDR", "hdr_on", "hdr_on_n") + [
            "* gate driver, 2/20: pulls the 0.84 pF gate down in about 0.1 us at ss_cold",
            *inv("IHDRG", "hdr_g", "hdr_on", W_DRIVE),
            "* standard-threshold PMOS, 100/1: at ss_cold it sources about 17 uA into a rail at vdd/2, so",
            "* 5 pF rise in under 0.5 us, and has 2.8 kOhm on (0.3 mV at 100 nA); off it leaks about 7 pA",
            "* at ff_hot, where an lvt device of the same size leaks 50 nA. Its turn-on draws about 6 pC",
            "* from vdd, in some 20 ns at ff_hot.",
            mosfet("XHDR", "vddl", "hdr_g", "vdd", "vdd", HEADER, 100, 1),
        ])
    lines += block(
        "* rail-good sense: sense_n falls once vddl is near vdd; off with the header, so it draws nothing idle",
        [p("XSENPH", "sense_n", "hdr_on", "vdd"),
         "* the vddl PMOS is strong (1/0.5) and the NMOS weak (two 0.42/20 in series): the sense trips",
         "* only where the PMOS is nearly off, vddl within about 0.3 V of vdd",
         p("XSENPV", "sense_n", "vddl", "vdd", 1, 0.5),
         n("XSENNV1", "sense_n", "vddl", "sen_n1"), n("XSENNV2", "sen_n1", "vddl", "sen_n2"),
         n("XSENNH", "sen_n2", "hdr_on", "vss")]
        + inv("ISEN", "rg", "sense_n"))
    lines += block("* logic reset: lrst_n = rst_n and hdr_on and rail_good",
                   nand("GLRST", "lrst_g", "rst_n", "hdr_on", "rg") + inv("ILRST", "lrst_n", "lrst_g", W_OUT))

    # Type out the isolation of the logic's outputs
    lines += block("* isolation: NAND with lrst_n; lrst_n = 0 cuts the NMOS stack, so a mid-rail input draws nothing",
                   nand("GISOT", "t_n", "l_trim_en", "lrst_n", width=W_DRIVE) + inv("IT", "t", "t_n", W_DRIVE)
                   + inv("ITOUT", "trim_en", "t_n", W_OUT)
                   + nand("GISOH", "dh_n", "l_drive_hi", "lrst_n") + inv("IDH", "drive_hi", "dh_n", W_OUT)
                   + nand("GISOD", "dn_n", "l_done", "lrst_n") + inv("IDN", "dn", "dn_n"))
    lines += block("* strobe: w = done and trim_en and auto (all isolated): the done cycle of a search",
                   nand("GW", "w_n", "dn", "t", "auto") + inv("IW", "w", "w_n", W_OUT))
    lines += block("* result clear: rv_b = 0 while rst, or while req and not done (a new request)",
                   nand("GKQ", "kq", "req", "dn_n") + nand("GRV", "rv_bn", "rst_n", "kq") + inv("IRV", "rv_b", "rv_bn"))
    lines += block("* strobe-seen latch v, reset-dominant", oai21("GV", "v_n", "w", "v", "rv_b") + inv("IV", "v", "v_n"))
    lines += block("* fault bit: follows l_fault while the strobe; the keeper holds it and clears it with rv_b",
                   cinv("GFIN", "f_n", "l_fault", "w", "w_n") + cnand("GFK", "f_n", "f", "rv_b", "w_n", "w")
                   + inv("IF", "f", "f_n") + inv("IFOUT", "fault", "f_n", W_OUT))
    lines += block("* good: a strobe without fault; g = v and not f",
                   nand("GG", "g_n", "v", "f_n") + inv("IG", "g", "g_n"))

    lines += block("* s port selects, one-hot: t loads l_code, r2 = not t and not g takes m, k = not t and g keeps",
                   nor("GR2", "r2", "t", "g", width=W_DRIVE) + inv("IR2", "r2_n", "r2", W_DRIVE)
                   + nor("GK", "k", "t", "g_n", width=W_DRIVE) + inv("IK", "k_n", "k", W_DRIVE))
    lines += block("* c load: e = not req and g, after the request that brought the result",
                   nand("GE", "e_n", "req_n", "g", width=W_DRIVE) + inv("IE", "e", "e_n", W_DRIVE))
    lines += block("* dac select: sel = trim_en or auto and g",
                   nor("GAG", "ag", "autob", "g_n") + nor("GSEL", "sel_n", "t", "ag", width=W_DRIVE) + inv("ISEL", "sel", "sel_n", W_DRIVE))

    for k in range(BITS):
        if k == 4:
            keeper = cnor(f"GCK{k}", f"c{k}_n", f"c{k}", "rst", "e_n", "e")
            reset = "the keeper is a NOR with rst: reset to 1"
        else:
            keeper = cnand(f"GCK{k}", f"c{k}_n", f"c{k}", "rst_n", "e_n", "e")
            reset = "the keeper is a NAND with rst_n: reset to 0"
        lines += block(
            f"* bit {k}: s{k} (three clocked ports), c{k} ({reset}), m{k} = auto ? c{k} : b{k}, dac{k}",
            cinv(f"GSL{k}", f"s{k}_n", f"l_code{k}", "t", "t_n")
            + cinv(f"GSM{k}", f"s{k}_n", f"m{k}", "r2", "r2_n")
            + cinv(f"GSK{k}", f"s{k}_n", f"s{k}", "k", "k_n")
            + inv(f"IS{k}", f"s{k}", f"s{k}_n")
            + cinv(f"GCL{k}", f"c{k}_n", f"s{k}", "e", "e_n") + keeper
            + inv(f"IC{k}", f"c{k}", f"c{k}_n")
            + mux(f"GM{k}", f"m{k}_n", f"c{k}", f"b{k}", "auto", "autob") + inv(f"IM{k}", f"m{k}", f"m{k}_n")
            + mux(f"GD{k}", f"dac{k}_n", f"s{k}", f"m{k}", "sel", "sel_n") + inv(f"ID{k}", f"dac{k}", f"dac{k}_n", W_OUT))

    lines += block("* range = eeg and not trim_en", nand("GRNG", "range_n", "eeg", "t_n") + inv("IRNG", "range", "range_n"))
    lines += ["", ".ends ibf_trim_rail"]
    assert RESET_CODE == 1 << 4
    return lines


if __name__ == "__main__":
    generate(__file__, __doc__, "Start-up trim always-on cells", rail)
