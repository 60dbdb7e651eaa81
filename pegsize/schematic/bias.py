# ------------------------------------------------------------------------------
# bias.py  replica bias network fed from IBIAS
# ------------------------------------------------------------------------------
from pegsize.schematic import capacitor, resistor, transistors

PORTS = ["IBIAS", "VRF", "VSQ", "VBP", "IBAL", "VDD", "VSS"]

# name, drain, gate, source, bulk, kind, length, fingers
DEVICES = [
    ("MN0", "IBIAS", "IBIAS", "VSS", "VSS", "nfet", "bs_n_l", "bs_n0_nf"),
    ("MN1", "VBP", "IBIAS", "VSS", "VSS", "nfet", "bs_n_l", "bs_n1_nf"),
    ("MP0", "VBP", "VBP", "VDD", "VDD", "pfet", "bs_p_l", "bs_p0_nf"),
    ("MPS", "VRF", "VBP", "VDD", "VDD", "pfet", "bs_p_l", "bs_ps_nf"),
    ("MPB", "IBAL", "VBP", "VDD", "VDD", "pfet", "bs_p_l", "bs_pb_nf"),
    ("MBR", "VSQ", "VRF", "TR", "VSS", "nfet", "bs_rf_l", "bs_rf_nf"),
    ("MBS", "TR", "VSQ", "VSS", "VSS", "nfet", "bs_sq_l", "bs_sq_nf"),
]


def lines(kit, values):
    # MBR over MBS is one finger of an RF device on one finger of a squaring
    # device. RS between their gates sets the tail node TR, and with it VRF.
    body = [f".subckt bias {' '.join(PORTS)}"]
    body += transistors(kit, values, DEVICES)
    body += resistor(kit, "XRS", "VRF", "VSQ", values, "bs_rs")
    body += capacitor(kit, "XCRF", "VRF", "VSS", values, "bs_cd_w")
    body += capacitor(kit, "XCSQ", "VSQ", "VSS", values, "bs_cd_w")
    body.append(".ends bias")
    return body
