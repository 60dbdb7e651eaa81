# ------------------------------------------------------------------------------
# bb_mux.py  transmission-gate multiplexers of the baseband controls
# ------------------------------------------------------------------------------
from pegsize.schematic import transistor

PORTS = ["VCIP", "VCIN", "VCQP", "VCQN", "TVCIP", "TVCIN", "TVCQP", "TVCQN", "TEST",
         "CIP", "CIN", "CQP", "CQN", "VDD", "VSS"]
CHANNELS = [("VCIP", "TVCIP", "CIP"), ("VCIN", "TVCIN", "CIN"),
            ("VCQP", "TVCQP", "CQP"), ("VCQN", "TVCQN", "CQN")]


def lines(kit, values):
    body = [f".subckt bb_mux {' '.join(PORTS)}",
            transistor(kit, "MINVN", "TESTB", "TEST", "VSS", "VSS", "nfet", values, "mx_l", "mx_inv_n_nf"),
            transistor(kit, "MINVP", "TESTB", "TEST", "VDD", "VDD", "pfet", values, "mx_l", "mx_inv_p_nf")]

    # functional input passes while TEST is low, test input while it is high
    for functional, test, out in CHANNELS:
        body += [
            transistor(kit, f"MF{out}N", out, "TESTB", functional, "VSS", "nfet", values, "mx_l", "mx_n_nf"),
            transistor(kit, f"MF{out}P", out, "TEST", functional, "VDD", "pfet", values, "mx_l", "mx_p_nf"),
            transistor(kit, f"MT{out}N", out, "TEST", test, "VSS", "nfet", values, "mx_l", "mx_n_nf"),
            transistor(kit, f"MT{out}P", out, "TESTB", test, "VDD", "pfet", values, "mx_l", "mx_p_nf")]
    body.append(".ends bb_mux")
    return body
