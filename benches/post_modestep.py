# Envelope settling after the mode edges, and oxide stress through them
import numpy as np

from bench_data import F0, THIN, figure, load, worst_stress
from measure import envelope

EDGES_NS = {"fall": (30, 210), "rise": (210, 390)}
EN_LOW_NS = (390, 480)


def main():
    columns = ["v(load)"] + sorted({node for triple in THIN.values() for node in triple})
    data = load("modestep.dat", columns)
    t = data["time"]

    # Settle after each MODE edge
    settle = {}
    for edge, (start_ns, stop_ns) in EDGES_NS.items():
        inside = (t >= start_ns * 1e-9 - 2 / F0) & (t <= stop_ns * 1e-9)
        settle[edge] = envelope.settle_time(t[inside], data["v(load)"][inside], F0, start_ns * 1e-9)
        figure(f"settle_{edge}_ns", 1e9 * settle[edge])
    figure("settle_ns", 1e9 * max(settle.values()))

    # Oxide stress over the edges and with EN low
    phases = {"edges": (t >= EDGES_NS["fall"][0] * 1e-9) & (t < EN_LOW_NS[0] * 1e-9),
              "en_low": t >= EN_LOW_NS[0] * 1e-9}
    worst = {}
    for phase, window in phases.items():
        stress = worst_stress(data, THIN, window)
        name = max(stress, key=stress.get)
        worst[phase] = stress[name]
        print(f"worst thin-oxide stress, {phase}: {name}", flush=True)
        figure(f"vox_thin_{phase}_v", stress[name])
    figure("vox_thin_v", max(worst.values()))


if __name__ == "__main__":
    main()
