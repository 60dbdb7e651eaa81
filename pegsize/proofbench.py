# ------------------------------------------------------------------------------
# proofbench.py  operating-point benches of the generated netlists
# ------------------------------------------------------------------------------
import json
from pathlib import Path

from pegsize import netlist, proof, sizing, spice
from pegsize.kits import corners as kit_corners

CELLS = ("balun", "gilbert", "vm_core", "vm_top")
FREQUENCY = sizing.FREQUENCY
CORE_LOAD = f"{sizing.CORE_LOAD_F:.6g}"

# The multiplexer's switches pass the control voltages into gates and carry no
# DC current, so no drain current or gm of theirs can be compared.
UNCOMPARED = {"vm_top": ("XMUX.",)}

# nodes of the headroom table, by their names in vm_top
LEVELS = {"vrf": "xdut.xcore.vrf", "vsq": "xdut.xcore.vsq", "tail": "xdut.xcore.xgi.ta",
          "sources": "xdut.xcore.xgi.ps", "outputs": "outp", "rfin": "rfin", "gate": "xdut.ibal"}

PORTS = {
    "balun": "rfin outp outn ibal vdd 0",
    "gilbert": "rfp rfn sqp sqn vcp vcn vbp outp outn vdd 0",
    "vm_core": "inp inn vcip vcin vcqp vcqn outp outn ibias ibal vdd 0",
    "vm_top": "rfin outp outn vcip vcin vcqp vcqn tvcip tvcin tvcqp tvcqn test ibias vdd 0",
}


# ------------------------------------------------------------------------------
# Transistors of a netlist
# ------------------------------------------------------------------------------
def transistors(text, top, kit):
    """Hierarchical names (XGI.MRA1) of every transistor under subcircuit `top`."""
    try:
        bodies = netlist.read_text(text)
    except netlist.NetlistError as error:
        raise proof.ProofError(str(error)) from error
    if top not in bodies:
        raise proof.ProofError(f"the netlist has no subcircuit {top}")
    devices = (kit.NFET, kit.PFET)
    passives = set(kit.PASSIVES)

    def walk(cell, prefix):
        found = []

        # sources and other elements of a bench are no instances
        for item in bodies[cell].instances:
            if not item.name.upper().startswith("X"):
                continue
            if item.model in devices:
                found.append((prefix + item.name[1:], item.model))
            elif item.model in bodies:
                found += walk(item.model, prefix + item.name + ".")
            elif item.model in passives:
                continue
            else:
                raise proof.ProofError(f"{item.name} in {cell} is an instance of {item.model}, which is no "
                                       "transistor and no subcircuit of the netlist")
        return found

    return walk(top, "")


def _probe(kit, path, model):
    """Operating-point vector prefix of a transistor XDUT....Mxx of the bench."""
    parts = path.split(".")
    instance = ".".join(["xdut"] + [part.lower() for part in parts[:-1]] + ["x" + parts[-1].lower()])
    return kit.probe(instance, model)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _sources(cell, bench):
    vdd = bench["vdd"]
    vcm, full = bench["vcm"], bench["full_scale"]
    lines = [f"VDD vdd 0 {vdd:.6g}"]
    if cell == "balun":
        lines += [f"IBAL vdd ibal dc {bench['balun_feed']:.6g}",
                  "VIN src 0 dc 0 ac 1", "CBLK src rfin 1n"]
        return lines, []
    if cell == "gilbert":
        lines += [f"VRF rf0 0 {bench['v_rf']:.6g}", f"VSQ sq0 0 {bench['v_sq']:.6g}",
                  "VD d 0 dc 0 ac 1",
                  "ERFP rfp rf0 d 0 0.5", "ERFN rfn rf0 d 0 -0.5",
                  f"ESQP sqp sq0 d 0 {0.5 * bench['divider']:.6g}",
                  f"ESQN sqn sq0 d 0 {-0.5 * bench['divider']:.6g}",
                  f"VBP vbp 0 {bench['v_bp']:.6g}", f"VCP vcp 0 {vcm:.6g}", f"VCN vcn 0 {vcm:.6g}",
                  f"VOP outp 0 {bench['v_out']:.6g}", f"VON outn 0 {bench['v_out']:.6g}"]
        maximum = [f"alter VCP dc = {vcm + full / 2:.6g}", f"alter VCN dc = {vcm - full / 2:.6g}",
                   f"alter VOP dc = {bench['v_out_fs']:.6g}", f"alter VON dc = {bench['v_out_fs']:.6g}"]
        return lines, maximum
    controls = ("vcip", "vcin", "vcqp", "vcqn")
    lines += [f"IBIAS vdd ibias dc {bench['ibias']:.6g}"]
    lines += [f"V{name.upper()} {name} 0 {vcm:.6g}" for name in controls]
    lines += [f"COP outp 0 {CORE_LOAD}", f"CON outn 0 {CORE_LOAD}"]
    maximum = [f"alter VVCIP dc = {vcm + full / 2:.6g}", f"alter VVCIN dc = {vcm - full / 2:.6g}",
               f"alter VVCQP dc = {vcm + full / 2:.6g}", f"alter VVCQN dc = {vcm - full / 2:.6g}"]
    if cell == "vm_core":
        lines += [f"VIBAL ibal 0 {bench['balun_gate']:.6g}", "VD d 0 dc 0 ac 1",
                  f"ESP sp 0 d 0 0.5", f"ESN sn 0 d 0 -0.5",
                  f"RSP sp inp {bench['source_ohm']:.6g}", f"RSN sn inn {bench['source_ohm']:.6g}"]
        return lines, maximum
    lines += ["VIN src 0 dc 0 ac 1", "CBLK src rfin 1n", "VTEST test 0 0"]
    lines += [f"VT{name.upper()} t{name} 0 {vcm:.6g}" for name in controls]
    return lines, maximum


def deck(kit, corner, cell, netlist_path, bench, devices):
    lines = [f"* operating-point proof of {cell}"] + kit.header(corner)
    lines.append(f".include {Path(netlist_path).resolve()}")
    sources, maximum = _sources(cell, bench)
    lines += sources
    lines.append(f"XDUT {PORTS[cell]} {cell}")
    lines += [".control", "op"]
    current = "id" if kit.NAME == "sky130" else "ids"
    for index, (path, model) in enumerate(devices):
        prefix = _probe(kit, path, model)
        lines += [f"let d{index}_id = abs({prefix}[{current}])", f"print d{index}_id",
                  f"let d{index}_gm = abs({prefix}[gm])", f"print d{index}_gm",
                  f"let d{index}_vov = abs({prefix}[vgs]) - abs({prefix}[vth])", f"print d{index}_vov"]

    # supply current and the levels of the headroom table
    if cell == "vm_top":
        lines += ["let figure_supply_a = -i(VDD)", "print figure_supply_a"]
        for name, net in LEVELS.items():
            lines += [f"let figure_{name}_v = v({net})", f"print figure_{name}_v"]

    # small-signal figures
    if cell in ("balun", "vm_top"):
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  "let admittance = -i(VIN) / v(rfin)",
                  "let figure_rin_ohm = 1 / real(admittance)", "print figure_rin_ohm"]
    if cell == "balun":
        lines += ["let figure_gain_cg_db = db(v(outp) / v(rfin))", "print figure_gain_cg_db",
                  "let figure_gain_cs_db = db(v(outn) / v(rfin))", "print figure_gain_cs_db"]
    if cell == "gilbert":
        lines += maximum + ["op", "ac lin 1 10meg 10meg",
                            "let figure_gm_fs_s = abs(i(VON) - i(VOP))", "print figure_gm_fs_s"]
    if cell == "vm_core":
        lines += maximum + [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                            "let figure_gain_fs_db = db(v(outp) - v(outn))", "print figure_gain_fs_db"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _measured(values, devices, cell):
    found = {"devices": {}, "figures": {}}
    for index, (path, _) in enumerate(devices):
        try:
            found["devices"][path] = {quantity: values[f"d{index}_{quantity}"] for quantity in proof.QUANTITIES}
        except KeyError as error:
            raise proof.ProofError(f"{cell}: ngspice printed no {error} for {path}") from error
    for name, value in values.items():
        if name.startswith("figure_"):
            found["figures"][name[len("figure_"):]] = value
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_cell(kit, entry, build, predictions, bench, netlist_folder=None, corner_name="tt"):
    """One entry of the predictions: a cell at tt, or CELL@CORNER with its own corner
    and IBIAS in `bench`."""
    cell = entry.split("@")[0]
    corner = next((corner for corner in kit_corners(kit) if corner["name"] == corner_name), None)
    if corner is None:
        raise proof.ProofError(f"{entry}: kit {kit.NAME} has no corner {corner_name}")
    netlist_path = Path(netlist_folder or Path(build) / "netlist" / kit.NAME) / f"{cell}.spice"
    if not netlist_path.is_file():
        raise proof.ProofError(f"no netlist at {netlist_path}")
    skipped = UNCOMPARED.get(cell, ())
    devices = [(path, model) for path, model in transistors(netlist_path.read_text(), cell, kit)
               if not path.startswith(skipped)]
    text = deck(kit, corner, cell, netlist_path, bench, devices)
    folder = Path(build) / "runs" / "proof" / kit.NAME / entry.replace("@", "_").replace("+", "_")
    values = spice.run(text, folder, kit, "proof")
    measured = _measured(values, devices, entry)
    return proof.compare(entry, predictions[entry], measured)


def run(kit, build, netlist_folder=None, cells=None):
    """Every cell at tt and every corner entry of the predictions, or the given entries."""
    sizing_path = Path(build) / "sizing" / f"{kit.NAME}.json"
    predictions = proof.read_predictions(sizing_path, kit.NAME)
    try:
        record = json.loads(sizing_path.read_text())
        bench, corners = record["bench"], record["proof_corners"]
    except (KeyError, json.JSONDecodeError) as error:
        raise proof.ProofError(f"{sizing_path} holds no bench levels or proof corners") from error
    if cells is None:
        cells = list(CELLS) + sorted(entry for entry in predictions if "@" in entry)
    rows = []
    for entry in cells:
        if entry not in predictions:
            raise proof.ProofError(f"{sizing_path} predicts nothing for {entry}")
        if "@" in entry:
            if entry not in corners:
                raise proof.ProofError(f"{sizing_path} gives no corner for {entry}")
            rows += run_cell(kit, entry, build, predictions, dict(bench, ibias=corners[entry]["ibias"]),
                             netlist_folder, corners[entry]["corner"])
        else:
            rows += run_cell(kit, entry, build, predictions, bench, netlist_folder)
    return rows
