LEAD_NS = 0.05
WINDOW_NS = 8.0         # about seven times the slowest output slew at the largest load
SETTLED_SHARE = 0.02
CELL_SHARE = 0.15
RELATIVE = 0.05
ABSOLUTE_FJ = 0.2


def test_supply_energy_of_each_output_edge(spice, corner, tables):
    slews, loads, rise_pj = tables["rise_power"]
    fall_pj = tables["fall_power"][2]
    slew_ns, load_pf = slews[0], loads[-1]
    liberty_rise_fj, liberty_fall_fj = rise_pj[0][-1] * 1e3, fall_pj[0][-1] * 1e3
    vdd = corner.vdd

    # Load alone by hand: C_L * V^2 = 0.04 pF * (0.65 V)^2 = 16.9 fJ on a rising output, none on a falling one
    load_fj = load_pf * vdd ** 2 * 1e3

    # A falls, so Y rises in the first window, then A rises
    ramp = slew_ns / 0.6
    fall_at, rise_at, end = LEAD_NS, LEAD_NS + WINDOW_NS, LEAD_NS + 2 * WINDOW_NS
    wave = [(0, vdd), (fall_at, vdd), (fall_at + ramp, 0), (rise_at, 0), (rise_at + ramp, vdd)]
    lines = [
        f"vsupply VDD 0 {vdd:g}",
        "vin A 0 pwl(" + " ".join(f"{time:.6g}n {level:g}" for time, level in wave) + ")",
        "xcell A Y VDD 0 ug_inv_1",
        f"cload Y 0 {load_pf:g}p",
        f".tran 1p {end + 0.05:.6g}n 0 1p",
        f".meas tran charge_rise integ i(vsupply) from={fall_at:.6g}n to={rise_at:.6g}n",
        f".meas tran charge_fall integ i(vsupply) from={rise_at:.6g}n to={end:.6g}n",
        f".meas tran level_rise find v(Y) at={rise_at:.6g}n",
        f".meas tran level_fall find v(Y) at={end:.6g}n",
    ]
    figures = spice("ug_inv_1 supply energy of both output edges", lines,
                    ["charge_rise", "charge_fall", "level_rise", "level_fall"], "internal_energy")
    rise_fj, fall_fj = (-vdd * figures[f"charge_{edge}"] * 1e15 for edge in ("rise", "fall"))
    print(f"supply energy fJ: rise {rise_fj:.3f} (load {load_fj:.3f}, Liberty {liberty_rise_fj + load_fj:.3f}), "
          f"fall {fall_fj:.3f} (Liberty {liberty_fall_fj:.3f})")

    assert abs(figures["level_rise"] - vdd) <= SETTLED_SHARE * vdd
    assert abs(figures["level_fall"]) <= SETTLED_SHARE * vdd
    assert load_fj <= rise_fj <= (1 + CELL_SHARE) * load_fj
    assert abs(fall_fj) < 0.1 * load_fj
    assert abs(liberty_rise_fj + load_fj - rise_fj) <= RELATIVE * rise_fj + ABSOLUTE_FJ
    assert abs(liberty_fall_fj - fall_fj) <= RELATIVE * abs(fall_fj) + ABSOLUTE_FJ
