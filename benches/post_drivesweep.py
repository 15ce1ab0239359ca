# Full-mode output and oxide stress against drive
from bench_data import THICK, THIN, figure, load, rf_point, supplies, worst_stress

LEVELS_DBM = [0, 2, 4, 6, 7]
STEP_ENDS_NS = [30, 50, 70, 90, 110]
WINDOW_NS = 8


def main():
    nodes = sorted({node for devices in (THIN, THICK) for triple in devices.values() for node in triple})
    data = load("drivesweep.dat", ["v(load)", "v(src)", "i(v.xb.vspa)", "i(v.xb.vs18)"] + nodes)
    vdd, vdd18 = supplies()
    t = data["time"]

    # Measure each level and the stress over all of it
    start_ns = 0
    for level, end_ns in zip(LEVELS_DBM, STEP_ENDS_NS):
        point = rf_point(data, (end_ns - WINDOW_NS) * 1e-9, end_ns * 1e-9, vdd, vdd18)
        inside = (t >= start_ns * 1e-9) & (t <= end_ns * 1e-9)
        thin = worst_stress(data, THIN, inside)
        worst = max(thin, key=thin.get)
        print(f"drive {level} dBm: pin {point['pin_dbm']:5.2f} dBm  pout {point['pout_dbm']:6.2f} dBm"
              f"  pae {point['pae_pct']:5.2f} %  thin oxide {thin[worst]:.3f} V ({worst})", flush=True)
        figure(f"pout_{level}dbm_dbm", point["pout_dbm"])
        figure(f"vox_thin_{level}dbm_v", thin[worst])
        start_ns = end_ns

    # Report the worst over the sweep
    everything = t >= 0
    thin = worst_stress(data, THIN, everything)
    thick = worst_stress(data, THICK, everything)
    print(f"worst thin-oxide stress over the sweep: {max(thin, key=thin.get)}", flush=True)
    figure("vox_thin_v", max(thin.values()))
    figure("vox_thick_v", max(value for name, value in thick.items() if name.endswith("Vgs")))


if __name__ == "__main__":
    main()
