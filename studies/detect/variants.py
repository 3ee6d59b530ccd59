# ============================================================================
# variants.py  Variant netlists of detect for the design study
# ============================================================================
#
# python3 studies/detect/variants.py
#
# Writes build/detect_study/netlists/NAME.spice, each a copy of
# base_detect.spice with the changes named in VARIANTS applied in order, and
# the netlists of COMMITTED, copies of netlist/detect.spice with their sinks
# set to a number of units.

import os
import re

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "..", "build", "detect_study", "netlists")


def sub(pattern, replacement, text):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count == 0:
        raise SystemExit(f"variants.py: no line matches {pattern}")
    return changed


def insert_before(marker, lines, text):
    if marker not in text:
        raise SystemExit(f"variants.py: no line {marker}")
    return text.replace(marker, lines + marker, 1)


# ---------------------------------------------------------------------------
# Changes
# ---------------------------------------------------------------------------

def sink6(text):
    return sub(r"^(XMSK_\w+ S\w+ IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1) m=2", r"\1 m=6", text)


def sinks(units):
    return lambda text: sub(r"^(XMSK_\w+ S\w+ IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1) m=\d+", rf"\g<1> m={units}", text)


def prf(text):
    text = insert_before("XMNSNA", "XMIPRFN PRF PRB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                                   "XMIPRFP PRF PRB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n", text)
    text = sub(r"^(XMRAN_\w+ \w+) PRD ", r"\1 PRF ", text)
    return sub(r"^(XMRBP_\w+ \w+) PRD ", r"\1 PRF ", text)


def vrst(text):
    text = sub(r"^XM(VGU|VG|VBU|VBF) .*\n", "", text)
    text = sub(r"^XCVB .*\n", "", text)
    return sub(r"^(XMC[NP]_\w+ G\w+ \w+) VB ", r"\1 VRST ", text)


def late(text):
    chain = ""
    previous = "PR"
    for stage in range(1, 5):
        chain += (f"XMDL{stage}N DL{stage} {previous} VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1\n"
                  f"XMDL{stage}P DL{stage} {previous} VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1\n")
        previous = f"DL{stage}"
    chain += ("XMENNA ENF PR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
              "XMENNB ENF DL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
              "XMENPA ENM PR VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n"
              "XMENPB ENF DL4 ENM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n"
              "XMDENN DENB ENF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
              "XMDENP DENB ENF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n")
    text = insert_before("XMNSNA", chain, text)
    text = sub(r"^(XMD_\w+ D\w+) PRD ", r"\1 DENB ", text)
    return sub(r"^(XMPS_\w+ S\w+) PRD ", r"\1 DENB ", text)


def four(text):
    start = text.index("* flying capacitors")
    end = text.index(".ends detect")
    sampler = ""
    for number, name in enumerate(["SP", "SN", "SRP", "SRN"], 1):
        sampler += (f"XCS{name} T{name} B{name} cap_cmim w=6u l=6u\n"
                    f"XMT{number}N T{name} P1 {name} VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                    f"XMT{number}P T{name} P1B {name} VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
                    f"XMB{number} B{name} P1 VCMA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")
    sampler += ("XMXP XP P1 VCMA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                "XMXN XN P1 VCMA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")
    shares = [("TSP", "XP"), ("BSP", "XN"), ("TSN", "XP"), ("BSN", "XN"),
              ("TSRP", "XN"), ("BSRP", "XP"), ("TSRN", "XN"), ("BSRN", "XP")]
    for number, (plate, node) in enumerate(shares, 1):
        sampler += f"XMS{number} {plate} SH {node} VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
    return text[:start] + sampler + text[end:]


def fourpc(text):
    # four(), with the top plates precharged to VSS in the first 0.2 ns of P1
    text = four(text)
    previous = "P1"
    gates = ""
    for stage in range(1, 5):
        output = "P1DL" if stage == 4 else f"Q{stage}"
        gates += (f"XMQ{stage}N {output} {previous} VSS VSS sg13_lv_nmos w=0.5u l=0.26u ng=1 m=1\n"
                  f"XMQ{stage}P {output} {previous} VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1\n")
        previous = output
    gates += ("XMNAN1 S1B P1 NAM VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n"
              "XMNAN2 NAM P1DL VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n"
              "XMNAP1 S1B P1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
              "XMNAP2 S1B P1DL VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
              "XMS1N S1 S1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
              "XMS1P S1 S1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
              "XMPCNA PC P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
              "XMPCNB PC P1DL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
              "XMPCPA PCM P1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
              "XMPCPB PC P1DL PCM VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n")
    for number, name in enumerate(["SP", "SN", "SRP", "SRN"], 1):
        gates += f"XMPR{number} T{name} PC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
    text = insert_before("XCSSP ", gates, text)
    text = sub(r"^(XMT\dN \S+) P1 ", r"\1 S1 ", text)
    return sub(r"^(XMT\dP \S+) P1B ", r"\1 S1B ", text)


def prg(text):
    # the VRST PMOS of the plates leaves on PRG, after the VREF side is on
    text = insert_before("XMNSNA", "XMIPRGN PRG PRF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                                   "XMIPRGP PRG PRF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n", text)
    return sub(r"^(XMRAP_\w+ \w+) PRB ", r"\1 PRG ", text)


def wide_plates(text):
    text = sub(r"^(XMR[AB]N_\w+ .*) w=2u l=0.13u ng=1", r"\1 w=8u l=0.13u ng=4", text)
    return sub(r"^(XMR[AB]P_\w+ .*) w=4u l=0.13u ng=2", r"\1 w=16u l=0.13u ng=8", text)


def wide(text):
    text = sub(r"^(XMT\dN .*) w=2u l=0.13u ng=1", r"\1 w=4u l=0.13u ng=2", text)
    text = sub(r"^(XMT\dP .*) w=4u l=0.13u ng=2", r"\1 w=8u l=0.13u ng=4", text)
    text = sub(r"^(XMR[AB]N_\w+ .*) w=2u l=0.13u ng=1", r"\1 w=6u l=0.13u ng=3", text)
    return sub(r"^(XMR[AB]P_\w+ .*) w=4u l=0.13u ng=2", r"\1 w=12u l=0.13u ng=6", text)


VARIANTS = {
    "base":   [],
    "sink6":  [sink6],
    "prf":    [prf],
    "late":   [late],
    "late6":  [late, sink6],
    "fourpc": [fourpc],
    "wide":   [fourpc, wide],
    "v2":     [fourpc, wide, vrst, prf],
}


COMMITTED = {
    "n2": [sinks(2)],
    "n4": [sinks(4)],
    "n6": [sinks(6)],
    "nlate2": [sinks(2), late],
    "nlate6": [sinks(6), late],
    "nlf": [late, four],
    "nlf2": [sinks(2), late, four],
    "prg": [prg],
    "prgw": [prg, wide_plates],
}


def main():
    base = open(os.path.join(HERE, "base_detect.spice")).read()
    committed = open(os.path.join(HERE, "..", "..", "netlist", "detect.spice")).read()
    os.makedirs(OUT, exist_ok=True)
    for name, changes in list(VARIANTS.items()) + list(COMMITTED.items()):
        text = committed if name in COMMITTED else base
        for change in changes:
            text = change(text)
        with open(os.path.join(OUT, name + ".spice"), "w") as out:
            out.write(text)
        print(f"{name}: {len(re.findall(r'^X', text, flags=re.M))} instances")


main()
