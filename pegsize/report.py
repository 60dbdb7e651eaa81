# ------------------------------------------------------------------------------
# report.py  printed tables of a sizing record
# ------------------------------------------------------------------------------
import math

from pegsize.sizing import SizingError, matching

CUTOFF_FIGURES = ("tail_a", "squaring_tail_a", "idle_a", "idle_drawn_a", "leak_a", "replica_sigma_a", "idle_node_v",
                  "idle_node_drawn_v", "tail_vsd_v", "ratio_sigma_db", "cutoff_sigmas", "idle_bound_a")


def cutoff_rows(record):
    """The fold record of every corner, each figure a finite number, or an error
    that names the first one missing or garbled."""
    fold = record.get("fold") if isinstance(record, dict) else None
    if not isinstance(fold, dict) or not fold:
        raise SizingError("the sizing record has no fold entry by corner")
    for corner, value in fold.items():
        if not isinstance(value, dict):
            raise SizingError(f"fold entry of {corner} is no table of figures")
        for name in CUTOFF_FIGURES:
            figure = value.get(name)
            if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
                raise SizingError(f"fold entry of {corner}: {name} is {figure!r}, not a finite number")
    return fold


def wiring_table(record):
    """The Gilbert cell's wiring allowance and its tail-node pole at every corner."""
    found = record.get("gilbert_wiring") if isinstance(record, dict) else None
    keys = ("allowance_f", "coupling_f", "tail_pole", "tail_pole_target_hz", "worst_corner", "tail_pole_met")
    if not isinstance(found, dict) or not all(key in found for key in keys):
        raise SizingError("the sizing record has no gilbert_wiring entry with its allowance and tail-node pole")
    met, shortfall = found["tail_pole_met"], found.get("shortfall")
    if not isinstance(met, bool) or (not met and not isinstance(shortfall, str)):
        raise SizingError(f"gilbert_wiring holds tail_pole_met {met!r} with shortfall {shortfall!r}")
    target = found["tail_pole_target_hz"]
    lines = ["gilbert wiring allowance to VSS, fF: " + ", ".join(
                 f"{net} {value * 1e15:.1f}" for net, value in found["allowance_f"].items()),
             "gilbert tail nodes' allowance to the other nets, fF: " + ", ".join(
                 f"{net} {value * 1e15:.1f}" for net, value in found["coupling_f"].items()),
             f"tail-node pole at maximum gain with both allowances, target {target / 1e9:.2f} GHz",
             f"  {'corner':<8} {'node':<5} {'g mS':>6} {'devices fF':>11} {'wiring fF':>10} {'pole GHz':>9}"]
    for corner, node in found["tail_pole"].items():
        lines.append(f"  {corner:<8} {node['node']:<5} {node['conductance_s'] * 1e3:>6.2f} "
                     f"{node['devices_f'] * 1e15:>11.1f} {node['wiring_f'] * 1e15:>10.1f} "
                     f"{node['pole_hz'] / 1e9:>9.2f}")
    if met:
        worst = found["worst_corner"]
        lines.append(f"tail-node pole meets the {target / 1e9:g} GHz target at every corner, least "
                     f"{found['tail_pole'][worst]['pole_hz'] / 1e9:.1f} GHz at {worst}")
    else:
        lines.append(f"tail-node pole {shortfall}")
    return lines


def worst_corner(headroom):
    return min(headroom, key=lambda corner: min(row["margin_v"] for row in headroom[corner]))


def headroom_table(record, corner):
    lines = [f"headroom at {corner}",
             f"  {'node':<30} {'level V':>8} {'margin mV':>10}  condition"]
    for row in record["headroom"][corner]:
        lines.append(f"  {row['node']:<30} {row['level_v']:>8.3f} {row['margin_v'] * 1e3:>+10.0f}  {row['condition']}")
    return lines


def sizing(record):
    design = record["design"]
    cell, network, front = design["gilbert"], design["bias"], design["balun"]
    finger = record["params"]["gilbert"]["gc_w"]
    lines = [f"{record['kit']} at {record['vdd']:g} V, fingers of {finger:g} um"]

    # devices
    lines += ["devices", f"  {'device':<28} {'fingers':>7} {'L um':>6}"]
    rows = [("gilbert RF pairs", cell["rf_nf"], cell["rf_l"]), ("gilbert squaring pairs", cell["sq_nf"], cell["sq_l"]),
            ("gilbert control pair", cell["ctl_nf"], cell["ctl_l"]), ("gilbert PMOS tail", cell["tail_nf"], cell["tail_l"]),
            ("balun M1", front["m1_nf"], front["l"]), ("balun M2", front["m2_nf"], front["l"]),
            ("balun M3", front["m3_nf"], front["l"]), ("balun replica M1R, M2R",
                                                        f"{front['m1r_nf']}, {front['m2r_nf']}", front["l"]),
            ("bias NMOS reference, mirror", f"{network['n0_nf']}, {network['n1_nf']}", network["n_l"]),
            ("bias PMOS reference", network["p0_nf"], network["p_l"]),
            ("bias stack feed, balun feed", f"{network['ps_nf']}, {network['pb_nf']}", network["p_l"])]
    for name, count, length in rows:
        lines.append(f"  {name:<28} {count!s:>7} {length:>6.3g}")
    ratio = network["p0_nf"]
    lines.append(f"  PMOS mirror ratios to the reference: tail {cell['tail_nf']}:{ratio}, "
                 f"stack {network['ps_nf']}:{ratio}, balun feed {network['pb_nf']}:{ratio}")

    # control and bias levels
    bench = record["bench"]
    lines += [f"control: VCM_BB {design['vcm']:.2f} V, full scale {design['full_scale']:.2f} V differential",
              f"levels at tt: VRF {bench['v_rf']:.3f} V, VSQ {bench['v_sq']:.3f} V, VBP {bench['v_bp']:.3f} V, "
              f"M1 gate {bench['balun_gate']:.3f} V, outputs {bench['v_out']:.3f} V"]
    worst = worst_corner(record["headroom"])
    lines += headroom_table(record, "tt")
    if worst != "tt":
        lines += [f"worst corner {worst}"] + headroom_table(record, worst)

    # current, load and linearity
    lines += ["supply current, worst control setting",
              f"  {'corner':<8} {'IBIAS mA':>9} {'IBIAS +20% mA':>14}"]
    for corner, value in record["supply"].items():
        lines.append(f"  {corner:<8} {value['nominal_a'] * 1e3:>9.2f} {value['ibias_high_a'] * 1e3:>14.2f}")
    lines.append(f"  specification {record['supply_limit_a'] * 1e3:.1f} mA")
    fold = cutoff_rows(record)
    first = next(iter(fold.values()))
    lines += ["PMOS tail against the squaring tails, and the cell at full scale",
              f"  {'corner':<8} {'tail mA':>8} {'squaring mA':>12} {'idle uA':>9} {'drawn uA':>9} {'leak uA':>8} "
              f"{'replica uA':>11} {'idle tail V':>12} {'drawn V':>8} {'tail VSD V':>11} {'ratio sigma dB':>15}"]
    for corner, value in fold.items():
        lines.append(f"  {corner:<8} {value['tail_a'] * 1e3:>8.3f} {value['squaring_tail_a'] * 1e3:>12.3f} "
                     f"{value['idle_a'] * 1e6:>9.2f} {value['idle_drawn_a'] * 1e6:>9.2f} {value['leak_a'] * 1e6:>8.1f} "
                     f"{value['replica_sigma_a'] * 1e6:>11.1f} {value['idle_node_v']:>12.3f} "
                     f"{value['idle_node_drawn_v']:>8.3f} {value['tail_vsd_v']:>11.3f} {value['ratio_sigma_db']:>15.3f}")
    lines.append(f"  drawn: the squaring replica, the idle tail's squaring and RF devices, the PMOS tail and the "
                 f"control pair each {first['cutoff_sigmas']:g} sigma against the cut-off, held under "
                 f"{first['idle_bound_a'] * 1e6:.2f} uA")
    search = design["tail_search"]
    lines.append(f"  PMOS tail of {search['fingers']} fingers ({search['equal_fingers']} fold one squaring tail): "
                 f"worst-corner ratio sigma {search['worst_db']:.3f} dB by the tables, {search['fewer_db']:.3f} dB "
                 f"with {search['step']} fewer and {search['more_db']:.3f} dB with {search['step']} more "
                 f"(inf where the cut-off fails)")
    lines += wiring_table(record)
    lines += ["squaring options, static IMD3 at +FS of the cell sized at tt",
              f"  {'fingers':>7} {'L um':>6} {'gate fF':>8} {'tt dBc':>7} {'worst dBc':>10}  state"]
    for trial in record["squaring_trials"]:
        if trial.get("error"):
            lines.append(f"  {trial['sq_nf']:>7} {trial['sq_l_um']:>6.3g} {'':>8} {'':>7} {'':>10}  {trial['error']}")
            continue
        state = "chosen" if trial["chosen"] else (trial.get("refused") or "")
        lines.append(f"  {trial['sq_nf']:>7} {trial['sq_l_um']:>6.3g} {trial['gate_f'] * 1e15:>8.1f} "
                     f"{trial['imd3_dbc']:>7.1f} {trial['worst_dbc']:>10.1f}  {state}")
    load = record["filter_load"]
    lines.append(f"filter output load: RF gates {load['rf_gates_f'] * 1e15:.1f} fF, squaring path "
                 f"{load['squaring_path_f'] * 1e15:.1f} fF, plate {load['bottom_plate_f'] * 1e15:.1f} fF, "
                 f"total {load['total_f'] * 1e15:.1f} fF")
    lines.append(f"gilbert IMD3 at +FS, {record['imd3']['drive_vpp']:g} Vpp, idle pair included: "
                 f"{record['imd3']['imd3_dbc']:.1f} dBc at tt, "
                 + ", ".join(f"{value:.1f} at {corner}" for corner, value in record["imd3"]["corners"].items()
                             if corner != "tt"))
    cancel = record["cancellation"]
    lines.append(f"thesis 4.11 at +FS, idle pair left out: squaring gm2 {cancel['gm2_squaring'] * 1e3:.2f} mA/V2 "
                 f"against {cancel['gm2_needed'] * 1e3:.2f} mA/V2 for no cubic term; cubic term of an RF device "
                 f"{cancel['gm3_ideal_tail'] * 1e3:.1f} mA/V3 on an ideal tail, "
                 f"{cancel['gm3_with_squaring'] * 1e3:.1f} mA/V3 on the squaring pair")
    filter_record = record["ppf3"]
    lines += ["ppf3 driven by the balun with the predicted load",
              f"  {'corner':<8} {'phase deg':>10} {'amp dB':>8} {'droop dB':>9} {'gain to I dB':>13}"]
    for corner, figures in filter_record["predicted"].items():
        lines.append(f"  {corner:<8} {figures['phase_err_deg']:>10.3f} {figures['amp_imb_db']:>8.4f} "
                     f"{figures['droop_db']:>9.3f} {figures['gain_db']:>13.2f}")
    untapered = filter_record["untapered_worst"]
    lines.append("  stage taper " + ", ".join(f"{value:.2f}" for value in filter_record["taper"])
                 + f" against equal capacitors, which leave {max(entry['droop_db'] for entry in untapered.values()):.2f} dB"
                 + f" of droop and {filter_record['untapered_gain_db']:.2f} dB of gain to I at tt")
    mux = record["bb_mux"]
    worst = mux["corners"][mux["worst_corner"]]
    lines.append(f"bb_mux: {mux['n_nf']} fingers a device, worst on-resistance {mux['ron_ohm']:.0f} ohm at "
                 f"{worst['at_v']:.2f} V and {mux['worst_corner']}, passing {mux['pass_range_v'][0]:.2f} to "
                 f"{mux['pass_range_v'][1]:.2f} V ({worst['points_past_body_grid']} of {mux['points']} levels "
                 f"there with a body bias held at the table's edge)")
    lines.append("  corner    ron ohm   at V")
    for corner, figures in mux["corners"].items():
        lines.append(f"  {corner:<8} {figures['ron_ohm']:>8.0f} {figures['at_v']:>6.2f}")
    lines += matching.report(record["matching"])
    filtered = record["filter_cancellation"]
    lines.append(f"the filter's worst error ({filtered['phase_err_deg']:.2f} deg, {filtered['amp_imb_db']:.3f} dB) "
                 f"allows {-filtered['cancellation_db']:.1f} dB of distortion cancellation")
    lines += stage_table(record)
    return lines


def stage_table(record):
    """Wall time of each stage of the sizer, in the order run."""
    stages = record.get("stages")
    if not stages or "whole sizer" not in stages:
        raise SizingError(f"the sizing record of {record.get('kit')} holds no stage times")
    lines = ["wall time by stage", f"  {'stage':<32}{'s':>8}"]
    for name, seconds in stages.items():
        if name != "whole sizer":
            lines.append(f"  {name:<32}{seconds:>8.1f}")
    lines.append(f"  {'whole sizer':<32}{stages['whole sizer']:>8.1f}")
    return lines
