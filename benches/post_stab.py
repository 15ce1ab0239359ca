# Stability factor and band gain from the S-parameters
from bench_data import figure, run_file
from measure import stability

FULL = ("code8", "code0", "code15")
BAND = (1.88e9, 1.93e9)


def least_mu(name):
    network = stability.read_two_port(run_file(name + ".s2p"))
    worst = stability.least_mu(network)
    print(f"{name}: least mu {worst.value:.3f} at {worst.frequency_hz / 1e9:.2f} GHz", flush=True)
    return network, worst.value


def main():
    # Full mode over the class-A codes
    full = {code: least_mu("full_" + code) for code in FULL}
    for code, (network, value) in full.items():
        figure(f"mu_full_{code}", value)
    figure("mu_full", min(value for network, value in full.values()))

    # Back-off
    network, value = least_mu("backoff_code8")
    figure("mu_backoff", value)

    # Small-signal gain in the band at the default code
    gain = stability.least_s21_db(full["code8"][0], *BAND)
    figure("gain_min_db", gain.value)


if __name__ == "__main__":
    main()
