# ------------------------------------------------------------------------------
# gilbert.py  folded Gilbert cell with squaring-pair tails
# ------------------------------------------------------------------------------
from pegsize.schematic import transistors

PORTS = ["RFP", "RFN", "SQP", "SQN", "VCP", "VCN", "VBP", "OUTP", "OUTN", "VDD", "VSS"]

# name, drain, gate, source, bulk, kind, length, fingers
DEVICES = [
    ("MRA1", "OUTN", "RFP", "TA", "VSS", "nfet", "gc_rf_l", "gc_rf_nf"),
    ("MRA2", "OUTP", "RFN", "TA", "VSS", "nfet", "gc_rf_l", "gc_rf_nf"),
    ("MRB1", "OUTP", "RFP", "TB", "VSS", "nfet", "gc_rf_l", "gc_rf_nf"),
    ("MRB2", "OUTN", "RFN", "TB", "VSS", "nfet", "gc_rf_l", "gc_rf_nf"),
    ("MSA1", "TA", "SQP", "VSS", "VSS", "nfet", "gc_sq_l", "gc_sq_nf"),
    ("MSA2", "TA", "SQN", "VSS", "VSS", "nfet", "gc_sq_l", "gc_sq_nf"),
    ("MSB1", "TB", "SQP", "VSS", "VSS", "nfet", "gc_sq_l", "gc_sq_nf"),
    ("MSB2", "TB", "SQN", "VSS", "VSS", "nfet", "gc_sq_l", "gc_sq_nf"),
    ("MC1", "TA", "VCP", "PS", "PS", "pfet", "gc_ctl_l", "gc_ctl_nf"),
    ("MC2", "TB", "VCN", "PS", "PS", "pfet", "gc_ctl_l", "gc_ctl_nf"),
    ("MT", "PS", "VBP", "VDD", "VDD", "pfet", "gc_tail_l", "gc_tail_nf"),
]


def lines(kit, values, name="gilbert"):
    # The control pair sits in a well of its own, tied to its sources, so
    # that the body effect does not eat the tail's headroom.
    body = [f".subckt {name} {' '.join(PORTS)}"]
    body += transistors(kit, values, DEVICES)
    body.append(f".ends {name}")
    return body
