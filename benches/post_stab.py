# Stability factor and band gain from the S-parameters
from bench_data import figure, run_file
from measure import stability

CODES = ("code8", "code0", "code15")
MODES = ("full", "backoff")
BAND = (1.88e9, 1.93e9)


def least_mu(name):
    network = stability.read_two_port(run_file(name + ".s2p"))
    worst = stability.least_mu(network)
    print(f"{name}: least mu {worst.value:.3f} at {worst.frequency_hz / 1e9:.2f} GHz", flush=True)
    return network, worst.value


def main():
    # Read every sweep
    sweeps = {(package, mode, code): least_mu(f"{package}_{mode}_{code}")
              for package in ("nominal", "robust") for mode in MODES for code in CODES}

    # Least mu of each mode on the nominal package
    for mode in MODES:
        for code in CODES:
            figure(f"mu_{mode}_{code}", sweeps["nominal", mode, code][1])
        figure(f"mu_{mode}", min(sweeps["nominal", mode, code][1] for code in CODES))

    # Least mu on the robustness package
    for mode in MODES:
        figure(f"mu_robust_{mode}", min(sweeps["robust", mode, code][1] for code in CODES))
    figure("mu_robust", min(value for (package, mode, code), (network, value) in sweeps.items()
                            if package == "robust"))

    # Small-signal gain in the band at the default code
    for mode in MODES:
        network = sweeps["nominal", mode, "code8"][0]
        least = stability.least_s21_db(network, *BAND)
        greatest = stability.greatest_s21_db(network, *BAND)
        suffix = "" if mode == "full" else "_backoff"
        figure(f"gain_min{suffix}_db", least.value)
        figure(f"gain_max{suffix}_db", greatest.value)


if __name__ == "__main__":
    main()
