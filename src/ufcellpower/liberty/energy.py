def supply_energy(vdd, supply_charge_c, leakage_w, t_start_s, t_end_s):
    return vdd * supply_charge_c - leakage_w * (t_end_s - t_start_s)


def load_energy(vdd, load_f, vout_start_v, vout_end_v, output_edge):
    if output_edge == "rise":
        return vdd * load_f * (vout_end_v - vout_start_v)
    return 0.0


def internal_energy(supply_energy_j, load_energy_j):
    return supply_energy_j - load_energy_j


def run_energy(vdd, point, leakage_w, load_f, output_edge, t_start_s):
    """Internal energy of one direct run, from the values that the arc bench prints."""
    supply = supply_energy(vdd, point["qsupply"], leakage_w, t_start_s, point["tend"])
    return internal_energy(supply, load_energy(vdd, load_f, point["vstart"], point["vend"], output_edge))


def point_energy(raw, point):
    leakage_w = raw.leakage[point.final_state].power_w
    supply = supply_energy(raw.vdd, point.supply_charge_c, leakage_w, point.t_start_s, point.t_end_s)
    load = load_energy(raw.vdd, point.load_f, point.vout_start_v, point.vout_end_v, point.output_edge)
    return internal_energy(supply, load)


# A toggle that leaves every output steady delivers no load energy
def toggle_energy(vdd, supply_charge_c, leakage_w, t_start_s, t_end_s):
    return internal_energy(supply_energy(vdd, supply_charge_c, leakage_w, t_start_s, t_end_s), 0.0)


def run_toggle_energy(vdd, point, edge, leakage_w):
    """Internal energy of one edge of a toggle run, from the values that the input power bench prints."""
    return toggle_energy(vdd, point[f"qsupply_{edge}"], leakage_w, point[f"tstart_{edge}"], point[f"tend_{edge}"])


def row_toggle_energy(raw, row):
    leakage_w = raw.leakage[row.final_state].power_w
    return toggle_energy(raw.vdd, row.supply_charge_c, leakage_w, row.t_start_s, row.t_end_s)


def short_circuit_energy(vdd, short_circuit_charge_c):
    return vdd * short_circuit_charge_c
