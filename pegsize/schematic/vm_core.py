# ------------------------------------------------------------------------------
# vm_core.py  filter, Gilbert cells, shared load and bias
# ------------------------------------------------------------------------------
from pegsize.schematic import capacitor, resistor

PORTS = ["INP", "INN", "VCIP", "VCIN", "VCQP", "VCQN", "OUTP", "OUTN", "IBIAS", "IBAL", "VDD", "VSS"]


def lines(kit, values):
    # Every coupling capacitor has its bottom plate on the driven side, where
    # the filter's low impedance absorbs the plate's capacitance to substrate.
    body = [f".subckt vm_core {' '.join(PORTS)}"]

    # input coupling and filter bias at VRF
    body += capacitor(kit, "XCINP", "PIP", "INP", values, "vc_cin_w")
    body += capacitor(kit, "XCINN", "PIN", "INN", values, "vc_cin_w")
    body += resistor(kit, "XRBP", "PIP", "VRF", values, "vc_rin")
    body += resistor(kit, "XRBN", "PIN", "VRF", values, "vc_rin")
    body.append("XPPF PIP PIN OIP OQP OIN OQN VSS ppf3")

    # squaring gates, coupled from the filter outputs and biased at VSQ
    for output, gate in (("OIP", "SIP"), ("OIN", "SIN"), ("OQP", "SQP"), ("OQN", "SQN")):
        body += capacitor(kit, f"XC{gate}", gate, output, values, "vc_csq_w")
        body += resistor(kit, f"XR{gate}", gate, "VSQ", values, "vc_rsq")

    body += ["XGI OIP OIN SIP SIN VCIP VCIN VBP OUTP OUTN VDD VSS gilbert",
             "XGQ OQP OQN SQP SQN VCQP VCQN VBP OUTP OUTN VDD VSS gilbert"]
    body += resistor(kit, "XRLP", "VDD", "OUTP", values, "vc_rl")
    body += resistor(kit, "XRLN", "VDD", "OUTN", values, "vc_rl")
    body.append("XBIAS IBIAS VRF VSQ VBP IBAL VDD VSS bias")
    body.append(".ends vm_core")
    return body
