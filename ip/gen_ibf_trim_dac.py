#!/usr/bin/env python3
"""Trim DAC netlist generator"""

from netlist import NFET, PFET, generate, inverter, mosfet, stack

BITS = 5
REFERENCE_UNITS = 62
FIXED_UNITS = 46


def cascode(name, header, count, stack_comment, top_comment):
    """An NMOS self-cascode: a bottom stack of 0.42/20 devices under a 0.42/1 top device."""
    lines = header + [f".subckt {name} d g vss", "", stack_comment]
    lines += stack("XB", "vss", "x", "n", count, "g", "vss", NFET, 0.42, 20)
    lines += ["", top_comment, mosfet("XT", "d", "g", "x", "vss", NFET, 0.42, 1), "", f".ends {name}"]
    return lines


def unit():
    return cascode("ibf_trim_dac_unit", ["* Unit: NMOS self-cascode"], 5,
                   "* bottom stack\n* 5 x (0.42/20), 42 um2: 2.5 % a unit (1 sigma); W/L = 1/238 holds the diode "
                   "at VGS >= 0.15 V at ff_hot",
                   "* top device\n* 0.42/1 is 100 times the bottom's W/L, so x sits near 4.6 UT")


def half_unit():
    return cascode("ibf_trim_dac_half",
                   ["* Half unit: the unit with a bottom stack twice as long",
                    "* It carries 0.51 of a unit in the kit's models, not 0.5. It sits in the fixed branch only,",
                    "* so it lifts every code by 0.01 unit and leaves the steps alone."], 10,
                   "* bottom stack, 10 x (0.42/20)", "* top device, as in the unit")


# Logic device length: an off pfet_01v8_lvt of 0.42/2 leaks 0.3 nA at ff_hot, of 0.42/20 15 pA
LOGIC_LENGTH = 20


def nor2(name, out, in_a, in_b):
    return [
        mosfet(f"X{name}PA", f"{name.lower()}_p", in_a, "vdd", "vdd", PFET, 0.42, LOGIC_LENGTH),
        mosfet(f"X{name}PB", out, in_b, f"{name.lower()}_p", "vdd", PFET, 0.42, LOGIC_LENGTH),
        mosfet(f"X{name}NA", out, in_a, "vss", "vss", NFET, 0.42, LOGIC_LENGTH),
        mosfet(f"X{name}NB", out, in_b, "vss", "vss", NFET, 0.42, LOGIC_LENGTH),
    ]


def nand2(name, out, in_a, in_b):
    return [
        mosfet(f"X{name}PA", out, in_a, "vdd", "vdd", PFET, 0.42, LOGIC_LENGTH),
        mosfet(f"X{name}PB", out, in_b, "vdd", "vdd", PFET, 0.42, LOGIC_LENGTH),
        mosfet(f"X{name}NA", out, in_a, f"{name.lower()}_n", "vss", NFET, 0.42, LOGIC_LENGTH),
        mosfet(f"X{name}NB", f"{name.lower()}_n", in_b, "vss", "vss", NFET, 0.42, LOGIC_LENGTH),
    ]


def dac():
    ports = "iref " + " ".join(f"b{k}" for k in reversed(range(BITS))) + " pd iout vdd vss"
    lines = [
        "* Trim DAC: I(iout) = I(iref) * (46.5 + code) / 62",
        "* Every branch always conducts; NMOS switch pairs steer it to iout or to the dump diode.",
        "* In pd the unit gates sit at vss and every branch is steered to the dump diode, so that no",
        "* branch node floats: a floating node made the pd operating point fail at ss_cold.",
        f".subckt ibf_trim_dac {ports}",
        "",
        "* pd inverter",
        "* every logic device is 0.42/20: an off lvt PMOS of L = 2 leaks 0.3 nA at ff_hot, of L = 20 15 pA",
    ]
    lines += inverter("PDINV", "pdb", "pd", LOGIC_LENGTH)

    # Type out the switch gates of each bit
    for k in range(BITS):
        lines += [
            "",
            f"* bit {k} switch gates: on{k} = b{k} and not pd, off{k} = not b{k} or pd",
        ]
        lines += inverter(f"BINV{k}", f"bb{k}", f"b{k}", LOGIC_LENGTH)
        lines += nor2(f"ON{k}", f"on{k}", f"bb{k}", "pd")
        lines += nand2(f"OFF{k}", f"off{k}", f"b{k}", "pdb")

    lines += [
        "",
        "* unit gate pass switch, open in pd",
        "* it carries no DC current, so its size only sets how fast the unit gates follow",
        mosfet("XPASS", "iref", "pdb", "gate", "vss", NFET, 0.42, 2),
        "",
        "* unit gate pull-down in pd",
        "* 2 x (0.42/20): off at VGS = 0 it leaks < 1 pA from the reference at ff_hot (< 0.1 % of Iref)",
        mosfet("XPULL1", "pull", "pd", "vss", "vss", NFET, 0.42, 20),
        mosfet("XPULL2", "gate", "pd", "pull", "vss", NFET, 0.42, 20),
        "",
        f"* reference diode, {REFERENCE_UNITS} units on iref",
        "* separate instances, so that every unit draws its own mismatch",
    ]
    lines += [f"XREF{k + 1} iref iref vss ibf_trim_dac_unit" for k in range(REFERENCE_UNITS)]

    for k in range(BITS):
        lines += ["", f"* bit {k} branch, {2 ** k} unit{'s' if k else ''}"]
        lines += [f"XU{k}_{j + 1} br{k} gate vss ibf_trim_dac_unit" for j in range(2 ** k)]
        if k == 0:
            lines += [
                "* steering pair, 0.42/2: off at VGS < -0.5 V; the smallest junctions, since their leakage",
                "* (0.15 pA a branch at ff_hot) is the DNL there",
            ]
        else:
            lines.append("* steering pair")
        lines += [
            mosfet(f"XSON{k}", "iout", f"on{k}", f"br{k}", "vss", NFET, 0.42, 2),
            mosfet(f"XSOFF{k}", "dump", f"off{k}", f"br{k}", "vss", NFET, 0.42, 2),
        ]

    lines += ["", f"* fixed branch, {FIXED_UNITS} units and a half unit"]
    lines += [f"XF{j + 1} brf gate vss ibf_trim_dac_unit" for j in range(FIXED_UNITS)]
    lines += [
        "XFH brf gate vss ibf_trim_dac_half",
        "* steering pair, the same devices as a bit's: to iout, and to the dump diode in pd",
        mosfet("XSF", "iout", "pdb", "brf", "vss", NFET, 0.42, 2),
        mosfet("XSFD", "dump", "pd", "brf", "vss", NFET, 0.42, 2),
        "",
        "* dump diode, a tail composite of ibf_bias, the master's W/L",
        "* its level sits near iout's, so a branch's drain barely moves when it is steered",
        *stack("XDB", "vdd", "dump4", "dump", 4, "dump", "vdd", PFET, 2, 20),
        mosfet("XDC", "dump", "dump", "dump4", "vdd", PFET, 3, 1),
        "",
        ".ends ibf_trim_dac",
    ]
    return lines


if __name__ == "__main__":
    generate(__file__, __doc__, "Trim DAC", lambda: unit() + [""] + half_unit() + [""] + dac())
