# Full-mode output power, PAE and oxide stress
from bench_data import (F0, RCHOKE, THICK, THIN, figure, finish, load, rf_point, settled_window, supplies, to_come,
                        to_come_figures, worst_stress)
from measure import rf

def main():
    nodes = sorted({node for devices in (THIN, THICK) for triple in devices.values() for node in triple})
    columns = ["v(load)", "v(src)", "i(v.xb.vspa)", "i(v.xb.vs18)", "i(l.xb.ld)", "i(l.xb.lch)",
               "v(drvl)", "v(xdut.vgb)"] + nodes
    data = load("pout.dat", columns)
    vdd, vdd18 = supplies()
    t = data["time"]
    t_start, t_stop = settled_window(t)
    window = (t >= t_start) & (t <= t_stop)

    # Power and efficiency
    point = rf_point(data, t_start, t_stop, vdd, vdd18)
    figure("pout_dbm", point["pout_dbm"])
    figure("pae_pct", point["pae_pct"])
    figure("pin_avail_dbm", point["pin_dbm"])
    figure("ipa_ma", point["ipa_ma"])
    figure("i18_ma", point["i18_ma"])

    # Report the change still to come
    to_come_figures(to_come(data))

    # Gate-oxide stress
    thin = worst_stress(data, THIN, window)
    thick = worst_stress(data, THICK, window)
    worst_thin = max(thin, key=thin.get)
    thick_vgs = {name: value for name, value in thick.items() if name.endswith("Vgs")}
    worst_thick = max(thick_vgs, key=thick_vgs.get)
    figure("vox_thin_v", thin[worst_thin])
    figure("vox_thick_v", thick_vgs[worst_thick])
    print(f"worst thin-oxide stress: {worst_thin}; worst thick-oxide Vgs: {worst_thick}")
    figure("vgd_thick_v", max(value for name, value in thick.items() if name.endswith("Vgd")))
    figure("m1_vgs_pk_v", thin["M1 Vgs"])

    # Driver and interstage
    figure("drvo_pk_v", abs(rf.fundamental(t, data["v(drvl)"], F0, t_start, t_stop)))
    figure("idrv_ma", 1e3 * rf.mean_over_cycles(t, data["i(l.xb.ld)"], F0, t_start, t_stop))
    gb = data["v(xdut.xout.gb)"]
    figure("gb_min_v", float(gb[window].min()))
    gb_mean = rf.mean_over_cycles(t, gb, F0, t_start, t_stop)
    vgb_mean = rf.mean_over_cycles(t, data["v(xdut.vgb)"], F0, t_start, t_stop)
    figure("gb_shift_mv", 1e3 * (gb_mean - vgb_mean))

    # Cascode gate shift under drive
    # The record starts from the operating point with no drive, so its first value is the idle level.
    vcas = data["v(xdut.xout.vcasf)"]
    figure("vcas_shift_mv", 1e3 * (rf.mean_over_cycles(t, vcas, F0, t_start, t_stop) - float(vcas[0])))

    # Drain line-up
    figure("vdrain_dc_v", rf.mean_over_cycles(t, data["v(rfout)"], F0, t_start, t_stop))
    figure("vdrain_min_v", float(data["v(rfout)"][window].min()))
    i_choke = rf.mean_over_cycles(t, data["i(l.xb.lch)"], F0, t_start, t_stop)
    figure("choke_drop_v", i_choke * RCHOKE)
    finish()


if __name__ == "__main__":
    main()
