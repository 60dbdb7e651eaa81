# ------------------------------------------------------------------------------
# vm_top.py  balun, core and control multiplexers
# ------------------------------------------------------------------------------
PORTS = ["RFIN", "OUTP", "OUTN", "VCIP", "VCIN", "VCQP", "VCQN", "TVCIP", "TVCIN", "TVCQP", "TVCQN",
         "TEST", "IBIAS", "VDD", "VSS"]


def lines(kit, values):
    # rf_pad joins RFIN once it is drawn; until then the balun input is the port
    return [f".subckt vm_top {' '.join(PORTS)}",
            "XBALUN RFIN BOP BON IBAL VDD VSS balun",
            "XMUX VCIP VCIN VCQP VCQN TVCIP TVCIN TVCQP TVCQN TEST CIP CIN CQP CQN VDD VSS bb_mux",
            "XCORE BOP BON CIP CIN CQP CQN OUTP OUTN IBIAS IBAL VDD VSS vm_core",
            ".ends vm_top"]
