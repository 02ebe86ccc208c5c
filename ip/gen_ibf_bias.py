#!/usr/bin/env python3
"""Bias block netlist generator"""

from netlist import NFET, PFET, generate, inverter, mosfet, stack

# PMOS composites on vbp: strings of 2.5/20 bottoms under a 3/1 top
UNIT_W, UNIT_L = 2, 20
TOP_W, TOP_L = 3, 1
TAIL_STACK = 4
MASTER_STACKS = (12, 13, 13)
EEG_STACKS = (11, 12, 12)


def composite(name, comment, stacks):
    """A PMOS self-cascode: strings of the given stacks of bottoms, joined at the inner node x, under one top."""
    lines = [*comment, f".subckt {name} d g s vdd", ""]
    for string, count in enumerate(stacks):
        letter = "abc"[string]
        lines.append(f"* string {letter}")
        lines += stack(f"XB{letter}", "s", "x", letter, count, "g", "vdd", PFET, UNIT_W, UNIT_L)
    lines += ["", "* top device", mosfet("XT", "d", "g", "x", "vdd", PFET, TOP_W, TOP_L), "", f".ends {name}"]
    return lines


def nmos_composite(prefix, drain, gate):
    """The OTA's NMOS unit: 2 x (1/20) under a 2.5/1 top."""
    inner = prefix[1:].lower()
    return stack(f"{prefix}B", "vss", f"{inner}2", inner, 2, gate, "vss", NFET, 1, 20) + [
        mosfet(f"{prefix}C", drain, gate, f"{inner}2", "vss", NFET, 2.5, 1)]


def bias():
    lines = [
        "* Bias master and shared shunt bias",
        "* iin sinks I(code) from the master. vbp drives the 12 tail composites of the four OTAs and",
        "* the 3 of the shunt source, each of the master composite's W/L. In ECG (eeg = 0) the master",
        "* is MA alone, so It = 3 I(code); in EEG MB and MC join it and the cutoff falls by 3. The shunt",
        "* source feeds four NMOS diodes, whose line vbn drives M5 and M6 of every OTA: one diode",
        "* against each M5 sets m = 0.5 by count.",
        ".subckt ibf_bias iin pd eeg vbp vbn vdd vss",
        "",
        "* pd and eeg inverters",
        "* L = 2 keeps their leakage at ff_hot in the pA range",
        *inverter("INV", "pdb", "pd", 2),
        *inverter("INVE", "eegb", "eeg", 2),
        "",
        "* vdd leg switches of the master composites, open in pd",
        "* Every leg has the same three devices, so that the legs match in EEG, where each carries",
        "* about I(code)/3; on at VSG = vdd they drop < 0.2 mV at 0.9 nA. MB and MC keep their vdd side",
        "* in ECG too: cut there, their long stacks floated on picoamps and ngspice took 8 s to find",
        "* an operating point.",
    ]
    for leg in "abc":
        lines += [
            mosfet(f"XSW{leg.upper()}1", f"sw{leg}1", "pd", "vdd", "vdd", PFET, 2, 4),
            mosfet(f"XSW{leg.upper()}2", f"sw{leg}2", "pd", f"sw{leg}1", "vdd", PFET, 2, 4),
            mosfet(f"XSW{leg.upper()}3", f"ms{leg}", "pd", f"sw{leg}2", "vdd", PFET, 1, 10),
        ]
    lines += [
        "",
        "* master composites: MA always, MB and MC in EEG",
        "* separate instances, so that each draws its own mismatch",
        "XMA mad vbp msa vdd ibf_bias_master",
        "XMB mbd vbp msb vdd ibf_bias_eeg",
        "XMC mcd vbp msc vdd ibf_bias_eeg",
        "",
        "* drain switches into vbp, two in series: MA's closed outside pd, MB's and MC's only in EEG",
        "* PMOS, so that a closed one sits at VSG near vbp; an NMOS there sat in weak inversion and",
        "* dropped 0.29 V. In ECG an idle composite sits on, in triode at vdd, and the pull-down holds",
        "* the middle node low: the first switch passes only its own leakage to vss, and the second sits",
        "* at VSG = -(vdd - vbp), leaking < 1 pA into vbp at ff_hot. The first one's n-well is its",
        "* composite's drain and the second one's vbp, so that neither has body bias when closed: at sf",
        "* 1.1 V 0 C vbp falls to 0.52 V, where a vdd well left them barely on.",
    ]
    for leg, gate in (("a", "pd"), ("b", "eegb"), ("c", "eegb")):
        lines += [
            mosfet(f"XSD{leg.upper()}1", f"m{leg}d", gate, f"m{leg}m", f"m{leg}d", PFET, 1, 20),
            mosfet(f"XSD{leg.upper()}2", f"m{leg}m", gate, "vbp", "vbp", PFET, 1, 20),
        ]
    lines += [
        "",
        "* middle-node pull-downs of MB and MC in ECG",
        "* PMOS: it holds the node near |VTp|, enough to reverse the second switch, and sits at",
        "* VSG = -(vdd - vbp) when open in EEG",
        mosfet("XPDB", "mbm", "eeg", "vss", "vdd", PFET, 0.42, 20),
        mosfet("XPDC", "mcm", "eeg", "vss", "vdd", PFET, 0.42, 20),
        "",
        "* drain switch to the DAC, open in pd",
        "* it sits outside the diode loop, so its drop moves only the DAC output's headroom; on a vdd",
        "* well, 1/2, it passed only 0.42 nA at sf 1.1 V 0 C and collapsed the DAC's output",
        mosfet("XSWD", "iin", "pd", "vbp", "vbp", PFET, 2, 1),
        "",
        "* vbp pull-up in pd",
        "* 4 x (0.42/20) in series: off leakage at ff_hot ~3 pA, 0.4 % of the master current",
        *stack("XSWU", "vdd", "vbp", "u", 4, "pdb", "vdd", PFET, 0.42, 20),
        "",
        "* shunt source, open in pd: three tail composites on vbp, It in either range",
        mosfet("XSWS1", "sws1", "pd", "vdd", "vdd", PFET, 4, 4),
        mosfet("XSWS2", "mss", "pd", "sws1", "vdd", PFET, 4, 4),
    ]
    for unit in "abc":
        lines.append(f"XMS{unit} vbn vbp mss vdd ibf_bias_tail")
    lines += ["", "* shunt diodes: four composites equal to M5, each at It/4"]
    for unit in "abcd":
        lines += nmos_composite(f"XMN{unit}", "vbn", "vbn")
    lines += [
        "",
        "* vbn pull-down in pd",
        "* 4 x (0.42/20) in series, as the vbp pull-up",
        *stack("XSWN", "vss", "vbn", "n", 4, "pd", "vss", NFET, 0.42, 20),
        "",
        "* estimated wire loads of the vbp and vbn nets across the four OTAs",
        "Cw_vbp vbp vss 200f",
        "Cw_vbn vbn vss 200f",
        "",
        ".ends ibf_bias",
    ]
    return lines


def whole():
    lines = composite("ibf_bias_tail", [
        f"* Tail composite: {TAIL_STACK} x ({UNIT_W:g}/{UNIT_L:g}) under a {TOP_W:g}/{TOP_L:g} top, the OTA tail's",
        "* W/L 1/40 holds every diode on vbp at VSG >= 5 UT at ff_hot in EEG",
    ], (TAIL_STACK,)) + [""]
    lines += composite("ibf_bias_master", [
        "* Master composite: strings of 12, 13 and 13 x (2/20) under one top",
        "* The tail's W/L at 1520 um2, 9.5 times its area, so that sigma of the EEG ratio stays near",
        "* 0.55 %. The kit's long stacks carry 5 % over their W/L, and the 13s take that back: the",
        "* master and a tail composite agree within 2 % at every corner.",
    ], MASTER_STACKS) + [""]
    lines += composite("ibf_bias_eeg", [
        "* EEG composite: strings of 11, 12 and 12 x (2/20), 1.08 times the master's current",
        "* The input pair's gm/I rises by 7 % from ECG to EEG in the kit's models, so It must fall",
        "* by 3.2, not 3, for the cutoff to fall by 3.",
    ], EEG_STACKS) + [""]
    return lines + bias()


if __name__ == "__main__":
    generate(__file__, __doc__, "Bias block", whole)
