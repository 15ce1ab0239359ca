# Shared reading of bench waveforms
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rf, wrdata  # noqa: E402

F0 = 1.9e9
RLOAD = 50.0
RSOURCE = 50.0

THIN = {
    # device: gate, drain and source nodes
    "MA": ("v(xdut.xout.ga)", "v(xdut.xout.x)", "v(vss)"),
    "MB": ("v(xdut.xout.gb)", "v(xdut.xout.x)", "v(vss)"),
    "M1": ("v(xdut.xdrv.g1)", "v(xdut.xdrv.n1)", "v(xdut.xdrv.s1)"),
    "MS": ("v(xdut.xdrv.gs)", "v(xdut.xdrv.s1)", "v(vss)"),
}
THICK = {
    "MC": ("v(xdut.vcas)", "v(rfout)", "v(xdut.xout.x)"),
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


def supplies():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd18 = float(os.environ["SIGNOFF_VDD18"])
    return vdd, vdd18


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
