# Model fit and check against the transistors
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import detector, rf, settling, wrdata  # noqa: E402
from measure.series import MeasurementError  # noqa: E402
from model import fit, spice  # noqa: E402

# Available drive of each level in dBm
FULL_DBM = [-16, -6, 0, 3, 6, 8]
BACK_DBM = [-12, -4, 2, 6]
LEVEL_S = 30e-9
CHECK_DBM = 6.0
LAW_DBM = np.arange(7.0, 17.01, 0.5)
COLUMNS = ["v(load)", "v(src)", "v(xdut.vhold)", "v(xdut.vholdr)", "i(v.xb.vspa)", "i(v.xb.vs18)"]
WINDOW_S = settling.WINDOW_CYCLES / spice.F_RF

# The model starts settled from its operating point, so 60 ns leaves the input resonator and the
# detector lag many time constants before the last window.
MODEL_S = 60e-9


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD18")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set; run this bench through signoff sim")
    return {name: os.environ[name] for name in names}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def band_response(folder, name):
    data = wrdata.read_wrdata(Path(folder) / f"{name}_ac.dat", columns=["gain_re", "gain_im"])
    return data["frequency"], data["gain_re"] + 1j * data["gain_im"]


def settled_reading(t, reading, end, begin, label):
    """Reading at the end of a level, extrapolated over its lag where the approach can be decided."""
    try:
        last, final = settling.mean_approach(t, reading, spice.F_RF, end, begin)
        return final, f"reading {1e3 * last:7.2f} mV, settles to {1e3 * final:7.2f} mV"
    except MeasurementError as error:
        last = rf.mean_over_cycles(t, reading, spice.F_RF, end - WINDOW_S, end)
        print(f"{label}: reading taken as measured, its approach is undecided ({error})", flush=True)
        return last, f"reading {1e3 * last:7.2f} mV as measured"


def read_levels(folder, name, levels_dbm, ends):
    """Output and input power, supply currents, reading and its lag at the end of every level."""
    data = wrdata.read_wrdata(Path(folder) / f"{name}.dat", columns=COLUMNS)
    t = data["time"]
    reading = data["v(xdut.vhold)"] - data["v(xdut.vholdr)"]
    rows, lags = [], []
    for k, (dbm, end) in enumerate(zip(levels_dbm, ends)):
        end = min(end, float(t[-1]))
        begin = 0.0 if k == 0 else ends[k - 1] + spice.RAMP_S
        start = end - WINDOW_S
        label = f"{name} {dbm:+d} dBm"

        # Measure the last window
        v_out = rf.fundamental(t, data["v(load)"], spice.F_RF, start, end)
        v_emf = rf.fundamental(t, data["v(src)"], spice.F_RF, start, end)
        row = {
            "drive_dbm": dbm,
            "pout_w": rf.power_into(v_out, spice.R_REF),
            "pin_w": rf.available_power(abs(v_emf), spice.R_REF),
            "ipa_a": rf.mean_over_cycles(t, data["i(v.xb.vspa)"], spice.F_RF, start, end),
            "i18_a": rf.mean_over_cycles(t, data["i(v.xb.vs18)"], spice.F_RF, start, end),
        }
        if abs(rf.dbm(row["pin_w"]) - dbm) > 0.1:
            raise MeasurementError(f"{label} is driven at {rf.dbm(row['pin_w']):.2f} dBm; the staircase is wrong")
        row["reading_v"], reading_text = settled_reading(t, reading, end, begin, label)

        # Take the reading's lag from the windows after the step
        means = [rf.mean_over_cycles(t, reading, spice.F_RF, begin + j * WINDOW_S, begin + (j + 1) * WINDOW_S)
                 for j in (1, 2, 3)]
        lags.append(fit.lag(means, WINDOW_S))

        # Report what is still to come
        try:
            row["to_come_db"] = settling.amplitude_to_come_db(t, data["v(load)"], spice.F_RF, end, begin)
            settled = f"{row['to_come_db']:+.4f} dB to come"
        except MeasurementError as error:
            row["to_come_db"] = None
            settled = f"to come undecided ({error})"
        rows.append(row)
        print(f"{label}: drive {rf.dbm(row['pin_w']):6.2f} dBm  pout {rf.dbm(row['pout_w']):6.2f} dBm"
              f"  VDDPA {1e3 * row['ipa_a']:7.3f} mA  VDD18 {1e3 * row['i18_a']:6.3f} mA  {reading_text}  {settled}",
              flush=True)
    return {"levels": rows, "lags": lags, "idle_reading_v": float(reading[0]),
            "idle_vdetr_v": float(data["v(xdut.vholdr)"][0])}


def read_off(folder, name):
    data = wrdata.read_wrdata(Path(folder) / f"{name}_off.dat", columns=COLUMNS)
    t = data["time"]
    start, end = float(t[-1]) - WINDOW_S, float(t[-1])
    off = {"ipa_a": rf.mean_over_cycles(t, data["i(v.xb.vspa)"], spice.F_RF, start, end),
           "i18_a": rf.mean_over_cycles(t, data["i(v.xb.vs18)"], spice.F_RF, start, end)}
    print(f"EN low: VDDPA {1e6 * off['ipa_a']:.2f} uA  VDD18 {1e6 * off['i18_a']:.2f} uA", flush=True)
    return off


def run_transistors(env, folder):
    """Both modes' transistor runs, at once, each ngspice on one thread."""
    started = time.monotonic()
    modes = (("full", True, FULL_DBM), ("back", False, BACK_DBM))
    ends = {}
    jobs = {}
    with ThreadPoolExecutor(max_workers=len(modes)) as pool:
        for mode, full, drives in modes:
            text, ends[mode] = spice.transistor_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], full, drives,
                                                     LEVEL_S, mode, disabled=not full)
            deck = folder / f"{mode}.sp"
            deck.write_text(text)
            outputs = [f"{mode}.dat", f"{mode}_ac.dat"] + ([] if full else [f"{mode}_off.dat"])
            jobs[mode] = pool.submit(spice.ngspice, deck, folder, outputs)
        for mode, job in jobs.items():
            job.result()
            print(f"{mode} run done after {time.monotonic() - started:.1f} s", flush=True)

    # Read both runs
    runs = {}
    for mode, full, drives in modes:
        frequency, gain = band_response(folder, mode)
        runs[mode] = {"frequency": frequency, "gain": gain, **read_levels(folder, mode, drives, ends[mode])}
        if not full:
            runs["off"] = read_off(folder, mode)
    return runs


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    vdd, vdd18 = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDD18"])

    # Run the transistors and fit
    runs = run_transistors(env, folder)
    params, residuals = fit.fit_all(runs, spice.F_RF)
    print("fit done", flush=True)

    # Compile and run the model
    osdi = spice.compile_model(folder)
    model = spice.model_point(folder, osdi, params, vdd, vdd18, CHECK_DBM, spice.F_RF, True, "check", MODEL_S,
                              settling.WINDOW_CYCLES)

    # Compare at the check drive
    transistor = runs["full"]["levels"][FULL_DBM.index(CHECK_DBM)]
    pout_transistor = rf.dbm(transistor["pout_w"])
    pout_model = rf.dbm(model["pout_w"])
    figure("pout_err_db", abs(pout_model - pout_transistor))
    figure("pout_transistor_dbm", pout_transistor)
    figure("pout_model_dbm", pout_model)
    figure("pin_model_dbm", rf.dbm(model["pin_w"]))
    figure("ipa_transistor_ma", 1e3 * transistor["ipa_a"])
    figure("ipa_model_ma", 1e3 * model["ipa_a"])
    if transistor["to_come_db"] is None:
        raise MeasurementError(f"the transistors' output at {CHECK_DBM:g} dBm is not shown settled")
    figure("pout_to_come_db", abs(transistor["to_come_db"]))

    # Read the fitted detector law through the datasheet's fixed law
    reading = fit.detector_law(1e-3 * 10.0 ** (LAW_DBM / 10.0), params["vdet0"], params["kdet"], params["pknee"],
                               params["qdet"])
    figure("det_law_err_db", float(np.max(np.abs(detector.pout_dbm(reading, detector.load_law()) - LAW_DBM))))

    # Print every fitted parameter and the worst residual of each fit
    for name in sorted(params):
        figure(name, params[name])
    for name in sorted(residuals):
        figure(f"residual_{name}", residuals[name])

    # Keep the parameters for the sweeps
    record = {
        "generated": f"by signoff sim signoff/birange_pa.toml model --corner {corner} (model/model_bench.py)",
        "corner": corner,
        "vdd": vdd,
        "vdd18": vdd18,
        "parameters": params,
        "residuals": residuals,
        "check": {"drive_dbm": CHECK_DBM, "pout_transistor_dbm": pout_transistor, "pout_model_dbm": pout_model},
    }
    (folder / "params.json").write_text(json.dumps(record, indent=2) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.ToolError, fit.FitError, MeasurementError) as error:
        print(f"model bench failed: {error}", flush=True)
        sys.exit(1)
