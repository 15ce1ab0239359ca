# Shared reading of bench waveforms
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rf, settling, wrdata  # noqa: E402
from measure.series import MeasurementError  # noqa: E402

F0 = 1.9e9
RLOAD = 50.0
RSOURCE = 50.0

THIN = {
    # device: gate, drain and source nodes
    "MA": ("v(xdut.xout.ga)", "v(xdut.xout.x)", "v(vsspa)"),
    "MB": ("v(xdut.xout.gb)", "v(xdut.xout.x)", "v(vsspa)"),
    "M1": ("v(xdut.xdrv.g1)", "v(xdut.xdrv.n1)", "v(xdut.xdrv.s1)"),
    "MS": ("v(xdut.xdrv.gs)", "v(xdut.xdrv.s1)", "v(vss)"),
}
THICK = {
    "MC": ("v(xdut.xout.vcasf)", "v(rfout)", "v(xdut.xout.x)"),
    "M2": ("v(xdut.vcasd)", "v(drvl)", "v(xdut.xdrv.n1)"),
}
RCHOKE = 4.45


def worst_stress(data, devices, window):
    """Largest abs(Vgs) and abs(Vgd) of each device inside the window."""
    stress = {}
    for name, (gate, drain, source) in devices.items():
        g, d, s = (data[node][window] for node in (gate, drain, source))
        stress[name + " Vgs"] = float(abs(g - s).max())
        stress[name + " Vgd"] = float(abs(g - d).max())
    return stress


def run_file(name):
    """Path of a file that the deck wrote in its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder) / name


def load(name, columns):
    print(f"reading {name}", flush=True)
    return wrdata.read_wrdata(run_file(name), columns=columns)


def settled_window(t, cycles=20):
    """The last whole RF cycles of the record."""
    t_stop = float(t[-1])
    return t_stop - cycles / F0, t_stop


def rf_point(data, t_start, t_stop, vdd, vdd18):
    """Output power, available input power, DC power and PAE over one window."""
    t = data["time"]
    v_out = rf.fundamental(t, data["v(load)"], F0, t_start, t_stop)
    v_emf = rf.fundamental(t, data["v(src)"], F0, t_start, t_stop)
    pout_w = rf.power_into(v_out, RLOAD)
    pin_w = rf.available_power(abs(v_emf), RSOURCE)
    i_pa = rf.mean_over_cycles(t, data["i(v.xb.vspa)"], F0, t_start, t_stop)
    i_18 = rf.mean_over_cycles(t, data["i(v.xb.vs18)"], F0, t_start, t_stop)
    pdc_w = i_pa * vdd + i_18 * vdd18
    return {
        "pout_dbm": rf.dbm(pout_w),
        "pin_dbm": rf.dbm(pin_w),
        "pae_pct": rf.pae_pct(pout_w, pin_w, pdc_w),
        "ipa_ma": 1e3 * i_pa,
        "i18_ma": 1e3 * i_18,
        "pdc_mw": 1e3 * pdc_w,
    }


# Records whose change still to come could not be decided
UNDECIDED = []


def to_come(data, t_end=None, t_begin=None, where="record", required=True):
    """Signed change still to come of output power (dB) and VDDPA current (%) at t_end, or None.

    A required record that cannot be decided is noted, and finish() fails the run once every
    figure is out. Any other is only reported.
    """
    t = data["time"]
    try:
        return {
            "pout": settling.amplitude_to_come_db(t, data["v(load)"], F0, t_end, t_begin),
            "ipa": settling.mean_to_come_pct(t, data["i(v.xb.vspa)"], F0, t_end, t_begin),
        }
    except MeasurementError as error:
        print(f"{where}: change still to come undecided: {error}", flush=True)
        if required:
            UNDECIDED.append(f"{where} ({error})")
        return None


def finish():
    if UNDECIDED:
        raise MeasurementError(f"the change still to come is undecided at {'; '.join(UNDECIDED)}")


def is_settled(change):
    return abs(change["pout"]) <= settling.POWER_LIMIT_DB and abs(change["ipa"]) <= settling.CURRENT_LIMIT_PCT


def to_come_figures(change, tag=""):
    """Print the change still to come as magnitudes, which the settled limits judge, and signed."""
    if change is None:
        return
    for name, unit in (("pout", "db"), ("ipa", "pct")):
        figure(f"{name}_to_come{tag}_{unit}", abs(change[name]))
        figure(f"{name}_to_come{tag}_signed_{unit}", change[name])
    verdict = "settled" if is_settled(change) else "NOT settled"
    print(
        f"record{tag.replace('_', ' ')} {verdict}: {change['pout']:+.4f} dB and {change['ipa']:+.3f} % still to come "
        f"(limits {settling.POWER_LIMIT_DB} dB and {settling.CURRENT_LIMIT_PCT} %)",
        flush=True,
    )


def supplies():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd18 = float(os.environ["SIGNOFF_VDD18"])
    return vdd, vdd18


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
