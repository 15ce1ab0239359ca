#!/usr/bin/env python3
# Sequencer bench against the amplifier model

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.series import MeasurementError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import spice  # noqa: E402

SEQUENCER_SOURCES = [ROOT / "benches" / "seq_vl.v", ROOT / "rtl" / "bpa_seq.sv"]
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")

CLOCK_PERIOD = 72.338e-9
CLOCK_DELAY = 10e-9
CLOCK_EDGE = 1e-9
WAIT_CLOCKS = 6
READ_CLOCKS = 32
CLEAR_CLOCKS = 3
SYNC_CLOCKS = 2

VDD = 3.3
VDD18 = 1.8
HALF = 0.9
RF_FREQUENCY = 1.9e9
AVAILABLE_DBM = 6.0

# Self-test trip points of the typical part (tt, IREF 1.0 uA)
LOW_TRIP = 0.065
HIGH_TRIP = 0.379

DEAD_GAIN = 1e-3
SAVED = ["test", "en", "mode", "clo", "chi", "pass", "result2", "result1", "result0", "vdet", "vdetr"]

DECK = """\
birange-pa sequencer {case} against the amplifier model

* clock and pins
vclk clk 0 pulse(0 {vdd18} {clock_delay} {clock_edge} {clock_edge} {clock_high} {clock_period})
vtest test 0 pwl({test_pwl})
ven en_pin 0 {en_pin}
vmode mode_pin 0 {mode_pin}

* sequencer in Verilator
ain [clk test en_pin mode_pin clo chi] [clk_d test_d en_d mode_d clo_d chi_d] seq_in
.model seq_in adc_bridge (in_low={half} in_high={half} rise_delay=50p fall_delay=50p)
aseq [clk_d test_d en_d mode_d clo_d chi_d] [en_q mode_q pass_q result2_q result1_q result0_q] seq_vl
.model seq_vl d_cosim simulation="{library}" delay=100p
aout [en_q mode_q pass_q result2_q result1_q result0_q] [en mode pass result2 result1 result0] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd18} out_undef={half} input_load=1f t_rise=200p t_fall=200p)

* amplifier model on its 50 ohm source and load
vsupply vddpa 0 {vdd}
vlogic vdd18 0 {vdd18}
vrf rf_source 0 sin(0 {rf_amplitude} {rf_frequency})
rsource rf_source rfin 50
npa rfin rfout vddpa vdd18 en mode vdet vdetr 0 bpa_pa_case
.model bpa_pa_case bpa_pa{overrides}
rload rfout 0 50

* window comparators on the reading
{clo}
{chi}

.control
set num_threads=1
pre_osdi {osdi}
save {saved}
tran {grid} {stop} 0 25p
linearize {saved}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {data} {saved}
.endc

.end
"""


@dataclass
class Case:
    name: str
    about: str
    test_edges: list
    en_pin: int = 1
    mode_pin: int = 1
    overrides: dict = field(default_factory=dict)
    clo_forced: int | None = None
    chi_forced: int | None = None
    expected_result: str = "111"
    expected_pass: int = 1
    timed: bool = False


def clock_edge(index):
    """Time at which rising clock edge index crosses half the supply."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + index * CLOCK_PERIOD


# TEST edges are placed half a clock after a clock edge, so each lands in a known cycle
def between_edges(index):
    return clock_edge(index) + CLOCK_PERIOD / 2


# TEST edges, as clock indices
FIRST_RISE = 4
DROP_AFTER = 18
RISE_AGAIN_AFTER = 5

CASES = [
    Case("good", "good part", [FIRST_RISE], timed=True),
    Case("dead", "dead output stage", [FIRST_RISE], overrides={"g_full": DEAD_GAIN, "g_back": DEAD_GAIN},
         expected_result="001", expected_pass=0),
    Case("chi_high", "CHI stuck high", [FIRST_RISE], chi_forced=1, expected_result="100", expected_pass=0),
    Case("clo_low", "CLO stuck low", [FIRST_RISE], clo_forced=0, expected_result="001", expected_pass=0),
    Case("drop", "TEST dropped during FULL", [FIRST_RISE, FIRST_RISE + DROP_AFTER,
                                              FIRST_RISE + DROP_AFTER + RISE_AGAIN_AFTER],
         en_pin=0, mode_pin=0),
]


class BenchError(Exception):
    pass


def run(command, log, cwd):
    """Run a tool with its output in a log, and fail on a non-zero exit."""
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{command[0]} exited with {status}, see {log}")


def build_sequencer(folder):
    for source in SEQUENCER_SOURCES:
        if not source.is_file():
            raise BenchError(f"no sequencer source at {source}")
    library = folder / "seq_vl.so"
    library.unlink(missing_ok=True)

    # vlnggen exits with 0 even when Verilator fails, so the library itself is the proof
    command = ["ngspice", "-b", str(VLNGGEN), "--", "--top-module", "seq_vl"]
    command += [str(source) for source in SEQUENCER_SOURCES]
    run(command, folder / "vlnggen.log", folder)
    if not library.is_file():
        raise BenchError(f"vlnggen built no seq_vl.so, see {folder / 'vlnggen.log'}")
    return library


def test_pwl(case):
    points = ["0 0"]
    voltage = 0.0
    for index in case.test_edges:
        time = between_edges(index)
        points.append(f"{time - 0.5e-9:.6e} {voltage}")
        voltage = VDD18 - voltage
        points.append(f"{time + 0.5e-9:.6e} {voltage}")
    return " ".join(points)


def comparator(name, trip, forced):
    if forced is not None:
        return f"v{name} {name} 0 {forced * VDD18}"
    return f"b{name} {name} 0 v = {HALF} + {HALF} * tanh((v(vdet) - v(vdetr) - {trip}) / 2m)"


def stop_time(case):
    return between_edges(case.test_edges[-1]) + READ_CLOCKS * CLOCK_PERIOD + 20e-9


def write_deck(case, folder, osdi, library):
    overrides = "".join(f" {name}={value}" for name, value in case.overrides.items())
    rf_amplitude = spice.emf_peak(AVAILABLE_DBM)
    deck = DECK.format(
        case=case.about, vdd=VDD, vdd18=VDD18, half=HALF,
        clock_delay=CLOCK_DELAY, clock_edge=CLOCK_EDGE, clock_period=CLOCK_PERIOD,
        clock_high=CLOCK_PERIOD / 2 - CLOCK_EDGE,
        test_pwl=test_pwl(case), en_pin=case.en_pin * VDD18, mode_pin=case.mode_pin * VDD18,
        library=library, osdi=osdi, overrides=overrides,
        rf_amplitude=f"{rf_amplitude:.6f}", rf_frequency=RF_FREQUENCY,
        clo=comparator("clo", LOW_TRIP, case.clo_forced),
        chi=comparator("chi", HIGH_TRIP, case.chi_forced),
        saved=" ".join(f"v({node})" for node in SAVED),
        grid="0.25n", stop=f"{stop_time(case):.6e}", data=f"{case.name}.dat",
    )
    path = folder / f"{case.name}.sp"
    path.write_text(deck)
    return path


def simulate(case, folder, osdi, library):
    deck = write_deck(case, folder, osdi, library)
    data = folder / f"{case.name}.dat"
    data.unlink(missing_ok=True)
    log = folder / f"{case.name}.log"
    run(["ngspice", "-b", deck.name], log, folder)

    # ngspice can carry on after a failed model load, so read its log as well
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported an error in {log}: {errors[0].strip()}")
    waves = read_wrdata(data, [f"v({node})" for node in SAVED])
    if waves["time"][-1] < stop_time(case) - 1e-9:
        raise BenchError(f"{case.name} stopped at {waves['time'][-1]:.4e} s")
    return waves


class Checker:
    def __init__(self, case):
        self.case = case
        self.failures = 0

    def check(self, what, passed, detail):
        verdict = "ok" if passed else "FAILED"
        print(f"  {self.case.name}: {what}: {detail} ... {verdict}", flush=True)
        if not passed:
            self.failures += 1


def level(waves, node, time):
    return int(np.interp(time, waves["time"], waves[f"v({node})"]) > HALF)


def crossings(waves, node, rising, after):
    time = waves["time"]
    high = waves[f"v({node})"] > HALF
    index = np.flatnonzero((high[1:] != high[:-1]) & (high[1:] == rising) & (time[1:] > after))
    before, later = time[index], time[index + 1]
    low_value, high_value = waves[f"v({node})"][index], waves[f"v({node})"][index + 1]
    return before + (HALF - low_value) / (high_value - low_value) * (later - before)


def launching_edge(time):
    """Index of the rising clock edge that launched an output change seen at this time."""
    return int(np.floor((time - clock_edge(0)) / CLOCK_PERIOD))


def pins_read(waves, time):
    result = "".join(str(level(waves, f"result{bit}", time)) for bit in (2, 1, 0))
    return result, level(waves, "pass", time)


def check_read(checker, waves, rise_index, expected_result, expected_pass):
    read = between_edges(rise_index) + READ_CLOCKS * CLOCK_PERIOD
    result, passed = pins_read(waves, read)
    checker.check(f"RESULT {READ_CLOCKS} clocks after TEST rises", result == expected_result,
                  f"{result}, expected {expected_result}")
    checker.check(f"PASS {READ_CLOCKS} clocks after TEST rises", passed == expected_pass,
                  f"{passed}, expected {expected_pass}")


def check_steps(checker, waves):
    """Time the three steps and the comparators' settling against each sample instant."""
    rise = between_edges(checker.case.test_edges[0])
    edges = []
    for node, rising in (("en", False), ("en", True), ("mode", True), ("en", False)):
        found = crossings(waves, node, rising, edges[-1] if edges else rise)
        if found.size == 0:
            checker.check("step edges", False, f"no {'rise' if rising else 'fall'} of {node.upper()}")
            return
        edges.append(float(found[0]))

    windows = {"OFF": (0, 0), "BACK-OFF": (1, 0), "FULL": (1, 1)}
    for number, (step, expected) in enumerate(windows.items()):
        start, end = edges[number], edges[number + 1]
        clocks = (end - start) / CLOCK_PERIOD
        checker.check(f"{step} length", abs(clocks - WAIT_CLOCKS) < 0.05,
                      f"{clocks:.3f} clocks, expected {WAIT_CLOCKS}")

        # The pins are captured by the first synchroniser flop two edges before the step ends
        end_edge = clock_edge(launching_edge(end))
        sample = end_edge - SYNC_CLOCKS * CLOCK_PERIOD
        settled = (level(waves, "clo", end_edge - 1e-9), level(waves, "chi", end_edge - 1e-9))
        sampled = (level(waves, "clo", sample), level(waves, "chi", sample))
        changes = [crossings(waves, node, rising, start) for node in ("clo", "chi") for rising in (True, False)]
        changes = np.concatenate(changes)
        changes = changes[changes < end_edge]
        settle = float(changes.max()) - start if changes.size else 0.0
        reading = [1e3 * float(np.interp(time, waves["time"], waves["v(vdet)"] - waves["v(vdetr)"]))
                   for time in (sample, end_edge - 1e-9)]
        detail = (f"CLO/CHI {sampled[0]}{sampled[1]} and reading {reading[0]:.0f} mV at {1e9 * (sample - start):.0f} ns, "
                  f"settled {settled[0]}{settled[1]} after {1e9 * settle:.0f} ns and {reading[1]:.0f} mV at the end, "
                  f"window {expected[0]}{expected[1]}")
        checker.check(f"{step} sample instant", sampled == settled == expected and settle < sample - start,
                      detail)


def check_drop(checker, waves):
    drop = between_edges(checker.case.test_edges[1])
    en_pin, mode_pin = checker.case.en_pin, checker.case.mode_pin
    driven = (level(waves, "en", drop), level(waves, "mode", drop))
    checker.check("sequence running at the drop", driven != (en_pin, mode_pin),
                  f"EN/MODE {driven[0]}{driven[1]} against pins {en_pin}{mode_pin}")

    after = drop + CLEAR_CLOCKS * CLOCK_PERIOD
    restored = (level(waves, "en", after), level(waves, "mode", after))
    checker.check(f"EN/MODE {CLEAR_CLOCKS} clocks after the drop", restored == (en_pin, mode_pin),
                  f"{restored[0]}{restored[1]}, pins {en_pin}{mode_pin}")
    result, passed = pins_read(waves, after)
    checker.check(f"PASS/RESULT {CLEAR_CLOCKS} clocks after the drop", (passed, result) == (0, "000"),
                  f"{passed}/{result}, expected 0/000")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")

    print("building the amplifier model", flush=True)
    osdi = spice.compile_model(folder)
    print("building the Verilated sequencer", flush=True)
    library = build_sequencer(folder)

    failures = 0
    for case in CASES:
        print(f"case {case.name} ({case.about})", flush=True)
        waves = simulate(case, folder, osdi, library)
        checker = Checker(case)
        if case.timed:
            check_steps(checker, waves)
        if len(case.test_edges) > 1:
            check_drop(checker, waves)
        check_read(checker, waves, case.test_edges[-1], case.expected_result, case.expected_pass)
        failures += checker.failures

    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, spice.ToolError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        sys.exit(1)
