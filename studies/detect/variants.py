# ============================================================================
# variants.py  Variant netlists of detect for the design study
# ============================================================================
#
# python3 studies/detect/variants.py
#
# Writes build/detect_study/netlists/NAME.spice, each a copy of
# base_detect.spice with the changes named in VARIANTS applied in order, and
# the netlists of COMMITTED, copies of n4_detect.spice with the changes
# named there (doc/detect.rst, Sections 10.1 to 10.4).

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


def ptref(text):
    # reference clamps on PT alone; reference plates on VRST from PTD (two
    # inverters after PT) and on VREF from PTF falling (four inverters after
    # PT), so that the plates reach VREF at the start of PR, while the
    # reference followers are preset
    chain = ""
    previous = "PT"
    for name in ["PTA", "PTD", "PTB", "PTF", "PTG"]:
        chain += (f"XMI{name}N {name} {previous} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                  f"XMI{name}P {name} {previous} VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n")
        previous = name
    text = insert_before("XMNSNA", chain, text)
    text = sub(r"^(XMNRNA CLBR) PR ", r"\1 PT ", text)
    text = sub(r"^(XMNRPA NRM) PR ", r"\1 PT ", text)
    text = sub(r"^XMRAN_\w+ .*\n", "", text)
    text = sub(r"^(XMRAP_\w+ \w+) PRB ", r"\1 PTB ", text)
    text = sub(r"^(XMRBN_\w+ \w+) PRB ", r"\1 PTG ", text)
    return sub(r"^(XMRBP_\w+ \w+) PRF ", r"\1 PTF ", text)


def pair_width(nmos, pmos, n_width, p_width):
    # the NMOS instances named by nmos and the PMOS named by pmos, n_width /
    # p_width um wide in fingers of 2 um
    def change(text):
        text = sub(rf"^({nmos} .*) w=\S+ l=0.13u ng=\d+", rf"\1 w={n_width}u l=0.13u ng={max(1, int(n_width // 2))}", text)
        return sub(rf"^({pmos} .*) w=\S+ l=0.13u ng=\d+", rf"\1 w={p_width}u l=0.13u ng={max(1, int(p_width // 2))}", text)
    return change


def vref_gates(n_width, p_width):
    # the VREF side of the reference plates
    return pair_width(r"XMRBN_\w+", r"XMRBP_\w+", n_width, p_width)


def preset_vss(text):
    # output presets to VSS; the VPRE generator and its MIM removed
    text = sub(r"^XM(PRU|PR|PAU|PA|PB) .*\n", "", text)
    text = sub(r"^XCPRE .*\n", "", text)
    return sub(r"^(XMPS_\w+ S\w+ \w+) VPRE ", r"\1 VSS ", text)


def sample_after_enable(text):
    # the sample switches close only when P1 is high and the followers are
    # enabled: S1 = NOR(P1B, DENB), S1B its complement
    gates = ("XMS1NA S1 P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
             "XMS1NB S1 DENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
             "XMS1PA S1M P1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
             "XMS1PB S1 DENB S1M VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
             "XMS1BN S1B S1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
             "XMS1BP S1B S1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n")
    text = insert_before("* flying capacitors", gates, text)
    text = sub(r"^(XMT\dN \S+) P1 ", r"\1 S1 ", text)
    return sub(r"^(XMT\dP \S+) P1B ", r"\1 S1B ", text)


def series_gates(n_width, p_width):
    # the signal capacitors reach INP and INN through always-on gates, so
    # that the bootstrap kick of every sensor plate decays through a gate
    def change(text):
        gates = ""
        for side in ["P", "N"]:
            gates += (f"XMQN_{side} PL{side} VDD IN{side} VSS sg13_lv_nmos w={n_width}u l=0.13u ng={max(1, n_width // 2)} m=1\n"
                      f"XMQP_{side} PL{side} VSS IN{side} VDD sg13_lv_pmos w={p_width}u l=0.13u ng={max(1, p_width // 2)} m=1\n")
        text = insert_before("* sensor P", gates, text)
        text = sub(r"^(XCC_P GP) INP ", r"\1 PLP ", text)
        return sub(r"^(XCC_N GN) INN ", r"\1 PLN ", text)
    return change


# gates of the size of the reference plates' VREF gates
series_signal = series_gates(6, 12)


def gated_sinks(text):
    # the sinks reach the outputs through NMOS switches on PRB, so that they
    # are off while PR presets the outputs and no longer drain VPRE
    text = sub(r"^(XMSK_(\w+)) S(\w+) IBIAS ", r"\1 K\3 IBIAS ", text)
    gates = ""
    for name in ["P", "N", "RP", "RN"]:
        gates += f"XMKS_{name} S{name} PRB K{name} VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
    return insert_before("* flying capacitors", gates, text)


def always_on(units):
    # followers always on: drain switches and presets removed, drains on
    # VDD, the clamps' PMOS to VDD and their NMOS removed, units uA sinks
    def change(text):
        text = sub(r"^XMD_\w+ .*\n", "", text)
        text = sub(r"^XMPS_\w+ .*\n", "", text)
        text = sub(r"^(XMF_\w+) D\w+ ", r"\1 VDD ", text)
        text = sub(r"^XMCN_\w+ .*\n", "", text)
        text = sub(r"^(XMCP_\w+ G\w+ \w+) VRST ", r"\1 VDD ", text)
        return sinks(units)(text)
    return change


def clamp_width(width, fingers, dummy):
    # clamps of width um; with dummy, a PMOS of half that width on each gate
    # (source and drain on the gate), driven by the clamp's complement
    def change(text):
        text = sub(r"^(XMCP_\w+ G\w+ \w+ VDD VDD sg13_lv_pmos) w=\S+ l=0.13u ng=\d+", rf"\1 w={width}u l=0.13u ng={fingers}", text)
        if dummy:
            for name, gate, drive in [("P", "GP", "CLS"), ("N", "GN", "CLS"), ("RP", "GRP", "CLR"), ("RN", "GRN", "CLR")]:
                text = insert_before("* flying capacitors", f"XMCD_{name} {gate} {drive} {gate} VDD sg13_lv_pmos w={width / 2}u l=0.13u ng=1 m=1\n", text)
        return text
    return change


def flying(side):
    def change(text):
        return sub(r"^(XCF\d \w+ \w+ cap_cmim) w=\S+ l=\S+", rf"\1 w={side}u l={side}u", text)
    return change


def sample_gates(n_width, p_width):
    return pair_width(r"XMT\dN", r"XMT\dP", n_width, p_width)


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
    "v3w": [ptref, late, vref_gates(6, 12)],
    "v4": [late, prg, vref_gates(6, 12)],
    "v5": [late, prg, vref_gates(6, 12), preset_vss],
    "d5s1": [late, prg, vref_gates(6, 12), preset_vss, sample_after_enable],
    "v6": [late, prg, vref_gates(6, 12), preset_vss, series_signal],
    "d6s1": [late, prg, vref_gates(6, 12), preset_vss, series_signal, sample_after_enable],
    "n4g": [gated_sinks],
    "v4g": [late, prg, vref_gates(6, 12), gated_sinks],
    "c_vdd8": [always_on(8)],
    "c_vdd12": [always_on(12)],
    "c2d": [always_on(8), clamp_width(2, 1, True)],
    "c2d_cf4tg4": [always_on(8), clamp_width(2, 1, True), flying(4.5), sample_gates(4, 8)],
    "c8d": [always_on(8), clamp_width(8, 2, True)],
    "c8d_cf4tg4": [always_on(8), clamp_width(8, 2, True), flying(4.5), sample_gates(4, 8)],
}


def write(variants, base, names=None):
    # each named variant of base, its changes applied in order
    os.makedirs(OUT, exist_ok=True)
    for name in names or list(variants):
        text = base
        for change in variants[name]:
            text = change(text)
        with open(os.path.join(OUT, name + ".spice"), "w") as out:
            out.write(text)
        print(f"{name}: {len(re.findall(r'^X', text, flags=re.M))} instances")


def main():
    write(VARIANTS, open(os.path.join(HERE, "base_detect.spice")).read())
    write(COMMITTED, open(os.path.join(HERE, "n4_detect.spice")).read())


if __name__ == "__main__":
    main()
