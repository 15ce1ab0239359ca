# Touchstone and model views per corner
import argparse
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import stability  # noqa: E402
from measure.series import MeasurementError  # noqa: E402

LIMITS = ROOT / "signoff" / "birange_pa.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = {"full": "full mode (MODE high)", "backoff": "back-off (MODE low), where the code does not act"}
CODES = (8, 0, 15)
OPTION = "# HZ S RI R 50"
UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
COLUMNS = "! freq_hz ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"
PACKAGE = ("nominal: four 0.15 nH downbonds on each of VSS and VSSPA, coupled in pairs (k = 0.33), "
           "1 nH bonds on VDDPA and VDD18, as benches/board.sp draws them; substrate link 10 ohm at 27 C")
SOURCE = "extracted layout of the five drawn blocks (bpa_drv, bpa_out, bpa_bias, bpa_det, bpa_cmp) on the board"
STAB_COMMAND = "signoff sim signoff/birange_pa.toml stab --corner tt,ss_hot,ss_cold,ff_cold --samples 0"
MODEL_COMMAND = "signoff sim signoff/birange_pa.toml model --corner {corner} --samples 0"


class ViewError(Exception):
    pass


def read_touchstone(path):
    """Data rows of a 2-port Touchstone 1.1 file in RI format, as (frequency in Hz, tokens)."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no Touchstone file at {path}")
    scale = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        body = line.split("!", 1)[0].split()
        where = f"{path}:{number}"
        if not body:
            continue

        # Read the option line
        if body[0] == "#":
            if scale is not None or rows:
                raise ViewError(f"{where}: option line out of place")
            option = [token.upper() for token in body[1:]]
            if len(option) != 5 or option[0] not in UNITS or option[1:4] != ["S", "RI", "R"]:
                raise ViewError(f"{where}: option line '{line.strip()}' is not '{OPTION}' or its like")
            if option[4] not in ("50", "50.0"):
                raise ViewError(f"{where}: reference impedance {option[4]} ohm, expected 50")
            scale = UNITS[option[0]]
            continue

        # Read a data line
        if scale is None:
            raise ViewError(f"{where}: data before the option line")
        if len(body) != 9:
            raise ViewError(f"{where}: {len(body)} numbers, expected 9")
        try:
            values = [float(token) for token in body]
        except ValueError as error:
            raise ViewError(f"{where}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ViewError(f"{where}: non-finite number")
        frequency = values[0] * scale
        if rows and frequency <= rows[-1][0]:
            raise ViewError(f"{where}: frequency {frequency:g} Hz does not ascend")
        rows.append((frequency, body[1:]))

    if scale is None:
        raise ViewError(f"{path}: no option line")
    if not rows:
        raise ViewError(f"{path}: no data")
    return rows


def commit_of(folder):
    """Commit that a run was made at, from the stamp that make writes beside it."""
    stamp = Path(folder) / "commit"
    if not stamp.is_file():
        raise ViewError(f"no commit stamp at {stamp}; rerun the simulation through make")
    commit = stamp.read_text().strip()
    if not commit:
        raise ViewError(f"{stamp} is empty")
    return commit


def corner_facts():
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    facts = {}
    for name in CORNERS:
        if name not in corners:
            raise ViewError(f"corner {name} is not in {LIMITS.name}")
        corner = corners[name]
        facts[name] = {
            "corner": name,
            "process": corner["process"],
            "vddpa_v": corner["vdd"],
            "vdd18_v": corner["params"]["vdd18"],
            "temp_c": corner["temp"],
            "res": corner.get("res", "typical"),
            "cap": corner.get("cap", "typical"),
        }
    return facts


def corner_line(facts):
    return (f"corner {facts['corner']}: process {facts['process']}, VDDPA {facts['vddpa_v']:g} V, "
            f"VDD18 {facts['vdd18_v']:g} V, {facts['temp_c']:g} C, resistors {facts['res']}, "
            f"capacitors {facts['cap']}")


def write_s2p(source, target, facts, mode, code, commit):
    rows = read_touchstone(source)
    header = [
        f"birange-pa S-parameters, {facts['corner']}, {mode}, code {code}",
        corner_line(facts),
        f"mode {mode}: {MODES[mode]}, EN high, no drive, IREF 10 uA",
        f"code {code}: BIAS[3:0] = {code:04b}",
        f"package {PACKAGE}",
        "port 1: 50 ohm source ahead of the 1 nH input coil, port 2: 50 ohm load behind the 10 pF DC block",
        f"source: {SOURCE}, stab bench (benches/stab.sp)",
        f"run: {STAB_COMMAND}",
        f"commit {commit}",
    ]
    lines = [f"! {line}" for line in header] + [OPTION, COLUMNS]
    lines += [" ".join([f"{frequency:.9e}"] + tokens) for frequency, tokens in rows]
    target.write_text("\n".join(lines) + "\n")

    # Read the copy back with both readers
    copied = read_touchstone(target)
    if copied != [(float(f"{frequency:.9e}"), tokens) for frequency, tokens in rows]:
        raise ViewError(f"{target} does not read back as {source}")
    try:
        stability.read_two_port(target)
    except MeasurementError as error:
        raise ViewError(str(error)) from error
    return len(rows)


def write_params(source, target, facts, commit):
    if not source.is_file():
        raise ViewError(f"no fitted parameters at {source}; the {facts['corner']} fit failed or did not run")
    record = json.loads(source.read_text())
    if record.get("corner") != facts["corner"]:
        raise ViewError(f"{source} holds corner {record.get('corner')}, expected {facts['corner']}")
    if (record.get("vdd"), record.get("vdd18")) != (facts["vddpa_v"], facts["vdd18_v"]):
        raise ViewError(f"{source} was fitted at {record.get('vdd')} V and {record.get('vdd18')} V")
    parameters = record.get("parameters")
    if not parameters:
        raise ViewError(f"{source} holds no parameters")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ViewError(f"{source}: parameter {name} is {value}")

    header = dict(facts)
    header.update({
        "modes": "full and back-off, one parameter set for both",
        "code": 8,
        "package": PACKAGE,
        "source": f"{SOURCE}, model bench (model/model_bench.py)",
        "run": MODEL_COMMAND.format(corner=facts["corner"]),
        "commit": commit,
        "model": "model/bpa_pa.va",
    })
    view = {"header": header, "parameters": parameters, "residuals": record.get("residuals", {}),
            "check": record.get("check", {})}
    target.write_text(json.dumps(view, indent=2) + "\n")
    return len(parameters)


def main():
    parser = argparse.ArgumentParser(description="Copy the stab runs and model fits into build/views")
    parser.add_argument("--stab", required=True, help="the --out folder of the stab run at the four corners")
    parser.add_argument("--model", required=True, help="the folder that holds each corner's model run")
    parser.add_argument("--out", required=True, help="folder for the views")
    arguments = parser.parse_args()

    stab, model, out = Path(arguments.stab), Path(arguments.model), Path(arguments.out)
    facts = corner_facts()
    out.mkdir(parents=True, exist_ok=True)

    # Clear old views
    for old in list(out.glob("*.s2p")) + list(out.glob("model_params_*.json")):
        old.unlink()

    # Copy the S-parameters
    stab_commit = commit_of(stab)
    for corner in CORNERS:
        for mode in MODES:
            for code in CODES:
                source = stab / "spec" / "stab" / corner / f"nominal_{mode}_code{code}.s2p"
                target = out / f"birange_pa_{corner}_{mode}_code{code}.s2p"
                count = write_s2p(source, target, facts[corner], mode, code, stab_commit)
                print(f"wrote {target} ({count} frequencies)", flush=True)

    # Copy the model parameters
    for corner in CORNERS:
        folder = model / corner
        source = folder / "spec" / "model" / corner / "params.json"
        target = out / f"model_params_{corner}.json"
        count = write_params(source, target, facts[corner], commit_of(folder))
        print(f"wrote {target} ({count} parameters)", flush=True)

    print(f"views: {len(CORNERS) * len(MODES) * len(CODES)} Touchstone files and {len(CORNERS)} parameter sets",
          flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ViewError, OSError, KeyError, ValueError) as error:
        print(f"views failed: {error}", flush=True)
        sys.exit(1)
