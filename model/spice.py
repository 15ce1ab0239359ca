# Decks and tool runs for the model's fit

import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rf, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "bpa_pa.va"
F_RF = 1.9e9
R_REF = 50.0
STEP = 10e-12
# The model runs at half the step. At 10 ps its VDDPA current at 6 dBm came out 0.24% under
# its own law with the tt fit on the five drawn blocks, whose saturation is the sharpest yet.
MODEL_STEP = 5e-12
OFF_S = 20e-9
RAMP_S = 0.5e-9

# Lines in a log that mean a run went wrong, although ngspice may still exit 0
FAILURES = ("error", "timestep too small", "aborted", "singular matrix", "no convergence",
            "gmin stepping failed", "source stepping failed")


class ToolError(RuntimeError):
    """Raised when ngspice or OpenVAF fails."""


def emf_peak(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm."""
    return math.sqrt(8.0 * R_REF * 1e-3 * 10.0 ** (dbm / 10.0))


def staircase(levels_dbm, level_s, ramp_s=RAMP_S):
    """PWL points of a staircase of source EMF, and the end of each level in s."""
    points, ends = [], []
    for k, dbm in enumerate(levels_dbm):
        start = 0.0 if k == 0 else ends[-1] + ramp_s
        end = (k + 1) * level_s
        points += [(start, emf_peak(dbm)), (end, emf_peak(dbm))]
        ends.append(end)
    return points, ends


def pwl(points):
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({text})"


def run(command, folder, log_name, outputs=()):
    """Run a tool in folder, keep its log and fail on a bad exit, a failure line or a missing output."""
    folder = Path(folder)

    # Remove old outputs so that a run that writes nothing cannot pass on them
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    print(f"running {' '.join(str(part) for part in command)}", flush=True)
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise ToolError(f"{command[0]} exited with {result.returncode}; see {folder / log_name}")
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) and "warning" not in lowered:
            raise ToolError(f"{command[0]} reported '{line.strip()}'; see {folder / log_name}")
    for name in outputs:
        if not (folder / name).is_file():
            raise ToolError(f"{command[0]} wrote no {name}; see {folder / log_name}")
    return log


def ngspice(deck, folder, outputs):
    deck = Path(deck)
    return run(["ngspice", "-b", deck.name], folder, deck.stem + ".log", outputs)


def compile_model(folder):
    """Compile the Verilog-A source into folder and return the .osdi path."""
    target = Path(folder) / "bpa_pa.osdi"
    run(["openvaf", SOURCE, "-o", target], folder, "openvaf.log", [target.name])
    return target


def transistor_deck(header, netlist, full, levels_dbm, level_s, name, disabled=False):
    """Deck of the transistor amplifier on its board: a band .ac, a drive staircase and optionally EN low.

    The EN-low record has no drive and gives the off currents and the idle detector levels.
    """
    points, ends = staircase(levels_dbm, level_s)
    mode = "{vdd18}" if full else "0"
    saved = "v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa) i(v.xb.vs18)"
    off_lines = ""
    if disabled:
        off_lines = f"""alterparam enable=0
alterparam drive=0
reset
option sparse
save {saved}
tran 0.1n {OFF_S:.3g} 0 0.1n
wrdata {name}_off.dat {saved}
"""
    text = f"""birange-pa on its board, {'full mode' if full else 'back-off'}, for the model's fit
.include {header}
.include {netlist}
.include {ROOT / 'top' / 'bpa_analog.sp'}
.include {ROOT / 'benches' / 'board.sp'}

* amplifier on its board
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
rload load 0 50

* supplies and reference
vpa vpa_board 0 {{vdd}}
v18 v18_board 0 {{vdd18}}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls at code 8
.param enable=1 drive=1
ven enp 0 {{vdd18*enable}}
ren enp en 1k
vmode modep 0 {mode}
rmode modep mode 1k
vb3 b3p 0 {{vdd18}}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* source: unit AC for the band, and the staircase of available drive in the transient
venv env 0 {pwl(points)}
bsrc emf 0 v = {{drive}} * v(env) * sin({2 * math.pi * F_RF:.8e} * time)
vac src emf dc 0 ac 1
rsrc src rfsrc 50

* KLU, which the configuration sets for every deck, stopped the first step of these runs
* at ff_cold and ss_cold (timestep too small at the supply decoupling), so they keep the
* sparse solver. reset reads the deck's options again, so it is set after each reset.
.control
set num_threads=1
option method=gear sparse
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(load)
ac lin 41 1.8g 2.0g
let gain_re = real(v(load))
let gain_im = imag(v(load))
wrdata {name}_ac.dat gain_re gain_im
reset
option sparse
save {saved}
tran {STEP:.3g} {ends[-1]:.6g} 0 {STEP:.3g}
wrdata {name}.dat {saved}
{off_lines}.endc
.end
"""
    return text, ends


def model_deck(osdi, params, vdd, vdd18, emf, frequency, full, stop_s, name):
    """Deck of the compiled model between a 50 ohm source and a 50 ohm load, EN high.

    params override the model's defaults. The model starts from its operating point, in which
    EN and MODE have settled.
    """
    values = " ".join(f"{key}={value:.10g}" for key, value in sorted(params.items()))
    saved = "v(load) v(src) i(vpa) i(v18) v(vdet) v(vdetr)"
    return f"""bpa_pa model, {'full mode' if full else 'back-off'}, {emf:.6g} V EMF at {frequency:.6g} Hz
.control
pre_osdi {Path(osdi).resolve()}
.endc
.model pa bpa_pa {values}

* model between a 50 ohm source and load
npa rfin load vpa v18 en mode vdet vdetr 0 pa
vsrc src 0 sin(0 {emf:.8g} {frequency:.8g})
rsrc src rfin 50
rload load 0 50

* supplies and controls
vpa vpa 0 {vdd}
v18 v18 0 {vdd18}
ven en 0 {vdd18}
vmode mode 0 {vdd18 if full else 0}

* open detector pins, given a DC path
rdet vdet 0 1g
rdetr vdetr 0 1g

* Trapezoidal integration keeps the resonator's amplitude at a 10 ps step, where gear loses
* about 0.08 dB at 1.9 GHz.
.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saved}
tran {MODEL_STEP:.3g} {stop_s:.6g} 0 {MODEL_STEP:.3g}
wrdata {name}.dat {saved}
.endc
.end
"""


def model_point(folder, osdi, params, vdd, vdd18, drive_dbm, frequency, full, name, stop_s=60e-9, cycles=10):
    """Output and input power, supply currents, PAE and reading of the compiled model at one drive.

    Everything is taken over the last whole cycles of the record, as for the transistors.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(model_deck(osdi, params, vdd, vdd18, emf_peak(drive_dbm), frequency, full, stop_s, name))
    ngspice(deck, folder, [f"{name}.dat"])
    data = wrdata.read_wrdata(folder / f"{name}.dat", columns=["v(load)", "v(src)", "i(vpa)", "i(v18)", "v(vdet)", "v(vdetr)"])
    t = data["time"]
    end = float(t[-1])
    start = end - cycles / frequency
    pout_w = rf.power_into(rf.fundamental(t, data["v(load)"], frequency, start, end), R_REF)
    pin_w = rf.available_power(abs(rf.fundamental(t, data["v(src)"], frequency, start, end)), R_REF)
    ipa = -rf.mean_over_cycles(t, data["i(vpa)"], frequency, start, end)
    i18 = -rf.mean_over_cycles(t, data["i(v18)"], frequency, start, end)
    pdc_w = vdd * ipa + vdd18 * i18
    return {
        "pout_w": pout_w,
        "pin_w": pin_w,
        "ipa_a": ipa,
        "i18_a": i18,
        "pdc_w": pdc_w,
        "pae_pct": rf.pae_pct(pout_w, pin_w, pdc_w),
        "reading_v": rf.mean_over_cycles(t, data["v(vdet)"] - data["v(vdetr)"], frequency, start, end),
    }
