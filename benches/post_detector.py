# Detector reading by the fixed law against output power
import csv

from bench_data import F0, RLOAD, figure, load, run_file
from measure import detector, rf

# window ends of the levels (ns): back-off first, then the full-mode staircase
BACKOFF_END_NS = 30
FULL_ENDS_NS = [110, 125, 140, 155, 170, 185]
WINDOW_NS = 8


def level(data, end_ns):
    """Output power and mean reading of the hold nodes over the last window of one level."""
    t = data["time"]
    t_stop = min(end_ns * 1e-9, float(t[-1]))
    t_start = t_stop - WINDOW_NS * 1e-9
    v_out = rf.fundamental(t, data["v(load)"], F0, t_start, t_stop)
    hold = rf.mean_over_cycles(t, data["v(xdut.vhold)"], F0, t_start, t_stop)
    replica = rf.mean_over_cycles(t, data["v(xdut.vholdr)"], F0, t_start, t_stop)
    return rf.dbm(rf.power_into(v_out, RLOAD)), hold - replica


def main():
    data = load("detector.dat", ["v(load)", "v(xdut.vhold)", "v(xdut.vholdr)"])

    # Read every level
    full = [level(data, end_ns) for end_ns in FULL_ENDS_NS]
    backoff = level(data, BACKOFF_END_NS)

    # Keep the points for the law's generator
    with run_file("detector_points.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pout_dbm", "reading_v"])
        writer.writerows(full)

    # Compare with the law
    law = detector.load_law()
    for name, (pout, reading) in [("back-off", backoff)] + [("full", point) for point in full]:
        print(f"{name}: pout {pout:6.2f} dBm  reading {1e3 * reading:7.2f} mV  law {detector.pout_dbm(reading, law):6.2f} dBm",
              flush=True)
    pouts, readings = zip(*full)
    err_full = detector.detector_error_db(pouts, readings, law)
    err_backoff = detector.detector_error_db([backoff[0]], [backoff[1]], law)
    figure("err_full_db", err_full)
    figure("err_backoff_db", err_backoff)
    figure("err_db", max(err_full, err_backoff))
    figure("reading_7dbm_mv", 1e3 * full[0][1])
    figure("reading_backoff_mv", 1e3 * backoff[1])


if __name__ == "__main__":
    main()
