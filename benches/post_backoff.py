# Back-off PAE at 7 dBm output
import numpy as np

from bench_data import F0, figure, load, rf_point, supplies
from measure import rf
from measure.series import MeasurementError

STEP_ENDS_NS = [24, 38, 52, 66, 80, 94]
WINDOW_NS = 8
TARGET_DBM = 7.0
MB_ID = "@m.xdut.xout.xmb.msky130_fd_pr__nfet_01v8[id]"


def crossing(x, y, target):
    """Interpolate y where x first rises through target."""
    for k in range(1, len(x)):
        if x[k - 1] <= target <= x[k] and x[k] > x[k - 1]:
            share = (target - x[k - 1]) / (x[k] - x[k - 1])
            return y[k - 1] + share * (y[k] - y[k - 1])
    raise MeasurementError(
        f"output never rises through {target} dBm over the sweep (outputs {', '.join(f'{v:.2f}' for v in x)} dBm)"
    )


def main():
    columns = ["v(load)", "v(src)", "i(v.xb.vspa)", "i(v.xb.vs18)", "i(l.xb.ld)", "i(l.xb.lch)", "v(drvl)", MB_ID]
    data = load("backoff.dat", columns)
    vdd, vdd18 = supplies()
    t = data["time"]

    # Measure every level of the staircase
    rows = []
    for end_ns in STEP_ENDS_NS:
        t_stop = min(end_ns * 1e-9, float(t[-1]))
        t_start = t_stop - WINDOW_NS * 1e-9
        point = rf_point(data, t_start, t_stop, vdd, vdd18)
        mean = lambda name: rf.mean_over_cycles(t, data[name], F0, t_start, t_stop)
        point["stage_ma"] = 1e3 * mean("i(l.xb.lch)")
        point["driver_ma"] = 1e3 * mean("i(l.xb.ld)")
        point["bias_ma"] = 1e3 * (mean("i(v.xb.vspa)") + mean("i(v.xb.vs18)")) - point["stage_ma"] - point["driver_ma"]
        point["mb_ma"] = 1e3 * mean(MB_ID)
        point["drvo_pk_v"] = abs(rf.fundamental(t, data["v(drvl)"], F0, t_start, t_stop))
        rows.append(point)
        print(
            f"level: pin {point['pin_dbm']:6.2f} dBm  pout {point['pout_dbm']:6.2f} dBm  pae {point['pae_pct']:5.2f} %"
            f"  stage {point['stage_ma']:5.2f} mA  driver {point['driver_ma']:4.2f} mA  bias {point['bias_ma']:4.2f} mA"
            f"  MB {point['mb_ma']:5.2f} mA  drvo {point['drvo_pk_v']:.3f} V",
            flush=True,
        )

    # Interpolate at 7 dBm of output
    pout = np.array([row["pout_dbm"] for row in rows])
    at_target = {key: crossing(pout, np.array([row[key] for row in rows]), TARGET_DBM)
                 for key in ("pae_pct", "pin_dbm", "stage_ma", "driver_ma", "bias_ma", "mb_ma")}
    figure("pae_pct", at_target["pae_pct"])
    figure("pin_at_7dbm_dbm", at_target["pin_dbm"])
    figure("stage_ma", at_target["stage_ma"])
    figure("driver_ma", at_target["driver_ma"])
    figure("bias_ma", at_target["bias_ma"])
    figure("mb_id_ma", at_target["mb_ma"])

    # Report the saturated back-off level
    figure("pout_6dbm_dbm", rows[-1]["pout_dbm"])
    figure("drvo_6dbm_v", rows[-1]["drvo_pk_v"])


if __name__ == "__main__":
    main()
