# Detector reading by the fixed law against output power
import csv
import sys

from bench_data import F0, RLOAD, RSOURCE, figure, is_settled, load, run_file, to_come
from measure import detector, rf, settling
from measure.series import MeasurementError

# Available drive (dBm) and end (ns) of each level, as the deck's staircases give them for a level
# of the length given on the command line (45 ns by default). Each level starts 0.5 ns after the
# one before ends.
LEVEL_NS = 45.0


def staircase(level_ns):
    """Drive and end time of each full-mode and back-off level, for levels of level_ns."""
    full = [(drive, k * level_ns) for k, drive in enumerate((-22, -14, -6, 6), start=1)]
    backoff = [(drive, k * level_ns) for k, drive in enumerate((-12, -4, 6), start=1)]
    return full, backoff


FULL_LEVELS, BACKOFF_LEVELS = staircase(LEVEL_NS)
RAMP_NS = 0.5
DRIVE_TOLERANCE_DB = 0.1
COLUMNS = ["v(load)", "v(src)", "v(xdut.vhold)", "v(xdut.vholdr)", "i(v.xb.vspa)"]


def levels(data, table, law, mode):
    """Output, drive, reading and the change still to come at the end of each level."""
    t = data["time"]
    reading = data["v(xdut.vhold)"] - data["v(xdut.vholdr)"]
    rows = []
    for k, (drive_dbm, end_ns) in enumerate(table):
        t_stop = min(end_ns * 1e-9, float(t[-1]))
        t_begin = 0.0 if k == 0 else (table[k - 1][1] + RAMP_NS) * 1e-9
        t_start = t_stop - settling.WINDOW_CYCLES / F0

        # Measure the last window of the level
        pout = rf.dbm(rf.power_into(rf.fundamental(t, data["v(load)"], F0, t_start, t_stop), RLOAD))
        pin = rf.dbm(rf.available_power(abs(rf.fundamental(t, data["v(src)"], F0, t_start, t_stop)), RSOURCE))
        value = rf.mean_over_cycles(t, reading, F0, t_start, t_stop)
        if abs(pin - drive_dbm) > DRIVE_TOLERANCE_DB:
            raise MeasurementError(
                f"{mode} level {k + 1} ending at {end_ns} ns is driven at {pin:.2f} dBm, not {drive_dbm} dBm; "
                "the level table does not match the deck's staircase"
            )

        # Extrapolate what is still to come
        change = to_come(data, t_stop, t_begin, f"{mode} level {k + 1}", required=False)
        rows.append({"pout": pout, "pin": pin, "reading": value, "change": change,
                     "reading_change": reading_to_come(t, reading, t_stop, t_begin, law)})
    return rows


def reading_to_come(t, reading, t_stop, t_begin, law):
    """Change still to come of the reading, in dB of output by the law, or None where it is undecided.

    The settled limits do not cover the reading, so an undecided one is reported and does not fail the run.
    """
    try:
        last, final = settling.mean_approach(t, reading, F0, t_stop, t_begin)
        if not (final > 0 and last > 0):
            raise MeasurementError("the extrapolated reading is not positive")
    except MeasurementError:
        return None
    return detector.pout_dbm(final, law) - detector.pout_dbm(last, law)


def show(mode, rows, law):
    for row in rows:
        change = row["change"]
        if change:
            settle = (f"to come: pout {change['pout']:+.4f} dB  VDDPA {change['ipa']:+.3f} %"
                      f"  {'settled' if is_settled(change) else 'NOT settled'}")
        else:
            settle = "to come: undecided"
        if row["reading_change"] is None:
            settle += "  reading to come: undecided"
        else:
            settle += f"  reading to come: {row['reading_change']:+.3f} dB"
        print(
            f"{mode}: pin {row['pin']:6.2f} dBm  pout {row['pout']:6.2f} dBm  reading {1e3 * row['reading']:7.2f} mV"
            f"  law {detector.pout_dbm(row['reading'], law):6.2f} dBm  {settle}",
            flush=True,
        )


def reading_at(rows, target_dbm):
    return detector.at_output([row["pout"] for row in rows], [row["reading"] for row in rows], target_dbm)


def main():
    # Take the level length from the command line, as the detsettle bench runs longer levels
    full_levels, backoff_levels = staircase(float(sys.argv[1]) if len(sys.argv) > 1 else LEVEL_NS)
    full_data = load("detector_full.dat", COLUMNS)
    backoff_data = load("detector_backoff.dat", COLUMNS)
    law = detector.load_law()

    # Read every level
    full = levels(full_data, full_levels, law, "full")
    backoff = levels(backoff_data, backoff_levels, law, "back-off")
    show("full", full, law)
    show("back-off", backoff, law)

    # Keep the full-mode points for the law's generator
    with run_file("detector_points.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pout_dbm", "reading_v"])
        writer.writerows((row["pout"], row["reading"]) for row in full)

    # Judge the error from 7 to 17 dBm
    full_judged = detector.judge_full([row["pout"] for row in full], [row["reading"] for row in full],
                                      [row["pin"] for row in full], law)
    backoff_judged = detector.judge_backoff([row["pout"] for row in backoff], [row["reading"] for row in backoff], law)
    for pout, error in full_judged.points:
        print(f"judged full: {pout:6.2f} dBm  error {error:+.3f} dB")
    for pout, error in backoff_judged.points:
        print(f"judged back-off: {pout:6.2f} dBm  error {error:+.3f} dB")
    figure("err_full_db", full_judged.error_db)
    figure("err_backoff_db", backoff_judged.error_db)
    figure("err_db", detector.worst(full_judged, backoff_judged))
    figure("pout_judged_low_dbm", full_judged.low_dbm)
    figure("pout_judged_high_dbm", full_judged.high_dbm)
    figure("reading_7dbm_mv", 1e3 * reading_at(full, detector.LOW_DBM))
    figure("reading_backoff_mv", 1e3 * reading_at(backoff, detector.LOW_DBM))

    # Count the levels that are not shown settled
    # An undecided level counts as unsettled. The count is a figure of its own, so the error
    # above is always printed.
    changes = [row["change"] for row in full + backoff]
    unsettled = sum(change is None or not is_settled(change) for change in changes)
    print(f"levels not shown settled: {unsettled} of {len(changes)}", flush=True)
    figure("levels_unsettled", unsettled)
    decided = [change for change in changes if change]
    if decided:
        for name, unit in (("pout", "db"), ("ipa", "pct")):
            worst = max((change[name] for change in decided), key=abs)
            figure(f"{name}_to_come_{unit}", abs(worst))
            figure(f"{name}_to_come_signed_{unit}", worst)
    readings = [row["reading_change"] for row in full + backoff]
    if None in readings:
        print(f"reading to come undecided at {readings.count(None)} of {len(readings)} levels", flush=True)
    else:
        worst = max(readings, key=abs)
        figure("reading_to_come_db", abs(worst))
        figure("reading_to_come_signed_db", worst)


if __name__ == "__main__":
    main()
