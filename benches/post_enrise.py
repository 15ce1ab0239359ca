# Oxide stress after EN rises in back-off with the drive on
from bench_data import F0, THIN, figure, load, worst_stress
from measure import envelope

EDGE_NS = 20


def main():
    columns = {node for triple in THIN.values() for node in triple} | {"v(load)", "v(xdut.vga)"}
    data = load("enrise.dat", sorted(columns))
    t = data["time"]

    # Worst stress from the edge to the end of the record
    after = t >= EDGE_NS * 1e-9
    stress = worst_stress(data, THIN, after)
    for name, value in sorted(stress.items()):
        print(f"{name}: {value:.4f} V", flush=True)
    name = max(stress, key=stress.get)
    print(f"worst thin-oxide stress after EN rises: {name}", flush=True)
    figure("vox_thin_v", stress[name])

    # Time to the back-off output, within 0.5 dB of the record's last 60 ns
    on_s = envelope.settle_time(t, data["v(load)"], F0, EDGE_NS * 1e-9)
    figure("on_ns", 1e9 * on_s)

    # Where X and vga stand at the end
    figure("x_end_v", float(data["v(xdut.xout.x)"][-1]))
    figure("vga_end_v", float(data["v(xdut.vga)"][-1]))


if __name__ == "__main__":
    main()
