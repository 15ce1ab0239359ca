# Self-test result with the readings behind it
import numpy as np

from bench_data import figure, load, to_come, to_come_figures
from measure import detector
from measure.series import MeasurementError

T_TEST = 60e-9
HALF = 0.9


def crossings(t, x, rising, after):
    """Times at which x crosses HALF in one direction after a given time."""
    above = x > HALF
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (t[1:] > after))
    return t[index + 1]


def first(times, what):
    if times.size == 0:
        raise MeasurementError(f"the sequencer never reached {what}")
    return float(times[0])


def at(t, x, instant):
    return float(np.interp(instant, t, x))


def main():
    names = ["v(en)", "v(mode)", "v(clo)", "v(chi)", "v(pass)", "v(result2)", "v(result1)", "v(result0)",
             "v(xdut.vhold)", "v(xdut.vholdr)", "v(xdut.vcas)", "v(xdut.vcasd)",
             "v(xdut.xcmp.lo_a)", "v(xdut.xcmp.lo_b)", "v(xdut.xcmp.hi_a)", "v(xdut.xcmp.hi_b)",
             "v(load)", "i(v.xb.vspa)"]
    data = load("top.dat", names)
    t = data["time"]

    # Read the tester pins at the end of the record
    bits = {name: int(data[f"v({name})"][-1] > HALF) for name in ("pass", "result0", "result1", "result2")}
    for name, bit in bits.items():
        figure(name, bit)

    # Find the steps from the sequencer's outputs
    off = first(crossings(t, data["v(en)"], False, T_TEST), "the OFF step")
    backoff = first(crossings(t, data["v(en)"], True, off), "the BACK-OFF step")
    full = first(crossings(t, data["v(mode)"], True, backoff), "the FULL step")
    done = first(crossings(t, data["v(en)"], False, full), "the end of the FULL step")
    steps = {"off": (off, backoff), "backoff": (backoff, full), "full": (full, done)}

    # Report each step at its sample instant
    law = detector.load_law()
    reading = data["v(xdut.vhold)"] - data["v(xdut.vholdr)"]
    for step, (start, end) in steps.items():
        sample = end - 1e-9
        value = at(t, reading, sample)
        figure(f"reading_{step}_mv", 1e3 * value)
        if value > 0:
            figure(f"reading_{step}_dbm", detector.pout_dbm(value, law))
        figure(f"vcas_{step}_v", at(t, data["v(xdut.vcas)"], sample))
        figure(f"vcasd_{step}_v", at(t, data["v(xdut.vcasd)"], sample))
        for output in ("clo", "chi"):
            x = data[f"v({output})"]
            inside = (t > start) & (t <= end)
            change = np.flatnonzero((x[inside][1:] > HALF) != (x[inside][:-1] > HALF))
            settle = t[inside][change[-1] + 1] - start if change.size else 0.0
            figure(f"{output}_settle_{step}_ns", 1e9 * settle)

    # Report the change still to come at the sample instants with drive
    for step in ("backoff", "full"):
        start, end = steps[step]
        # A step whose change to come is undecided is reported, and the self-test result stands.
        to_come_figures(to_come(data, end - 1e-9, start, f"the {step} step", required=False), f"_{step}")

    # Report the threshold resistors' drops
    # The trip point is 1.23 (low) and 1.27 (high) times the drop through the input
    # follower's body effect, and the cmp bench gives it in dBm.
    sample = steps["full"][1] - 1e-9
    for name, (a, b) in {"lo": ("lo_a", "lo_b"), "hi": ("hi_a", "hi_b")}.items():
        drop = at(t, data[f"v(xdut.xcmp.{a})"] - data[f"v(xdut.xcmp.{b})"], sample)
        figure(f"threshold_{name}_drop_mv", 1e3 * drop)


if __name__ == "__main__":
    main()
