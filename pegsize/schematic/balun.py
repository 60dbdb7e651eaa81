# ------------------------------------------------------------------------------
# balun.py  common-gate common-source active balun
# ------------------------------------------------------------------------------
from pegsize.schematic import capacitor, resistor, transistors

PORTS = ["RFIN", "OUTP", "OUTN", "IBAL", "VDD", "VSS"]

# name, drain, gate, source, bulk, kind, length, fingers
DEVICES = [
    ("M1", "OUTP", "IBAL", "RFIN", "RFIN", "nfet", "bl_l", "bl_m1_nf"),
    ("M2", "RFIN", "RFIN", "VSS", "VSS", "nfet", "bl_l", "bl_m2_nf"),
    ("M3", "OUTN", "RFIN", "VSS", "VSS", "nfet", "bl_l", "bl_m3_nf"),
    ("M1R", "IBAL", "IBAL", "INR", "INR", "nfet", "bl_l", "bl_m1r_nf"),
    ("M2R", "INR", "INR", "VSS", "VSS", "nfet", "bl_l", "bl_m2r_nf"),
]


def lines(kit, values):
    # M1R over M2R is the replica of M1 over M2, and its drain is the gate of M1.
    # M1 and M1R sit in isolated p-wells tied to their sources, as the thesis's
    # triple-well device does, so that the body effect does not lift M1's gate.
    body = [f".subckt balun {' '.join(PORTS)}"]
    body += transistors(kit, values, DEVICES)
    body += resistor(kit, "XRCG", "VDD", "OUTP", values, "bl_rl")
    body += resistor(kit, "XRCS", "VDD", "OUTN", values, "bl_rs")
    body += capacitor(kit, "XCG", "IBAL", "VSS", values, "bl_cg_w")
    body.append(".ends balun")
    return body
