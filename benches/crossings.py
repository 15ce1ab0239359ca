# Crossings of the specification's range
import argparse
import csv
import json
import re
import subprocess
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

from typical_table import rows

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/birange_pa.limits.toml"
CONFIG = "signoff/birange_pa.toml"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
DRAWN = ["bpa_drv", "bpa_out", "bpa_bias", "bpa_det", "bpa_cmp"]
CORNER_PARAMETERS = {"vdd", "vdd18", "temp"}
# The whole-IP bench runs the sequencer as the kit's standard cells from their SPICE netlist, so
# signoff calls its rows "on the schematic" although the five blocks are extracted there too
SCHEMATIC_BENCHES = {"top"}

# rows that a run could not decide, written into the section and failing the target after it
UNMEASURED = []
WIDTH = 96

Crossing = namedtuple("Crossing", "process vdd vdd18 temp passives probes")
CROSSINGS = {
    "ss_m20_3v6_rhi": Crossing("ss", 3.6, 1.89, -20, "high", "slow and cold at the high supply, for gain and mu"),
    "ss_m20_3v0_rlo": Crossing("ss", 3.0, 1.71, -20, "low", "slow and cold with the passives against the devices"),
    "ss_85_3v0_rlo": Crossing("ss", 3.0, 1.71, 85, "low", "slow and hot with the passives against the devices, for back-off gain and output"),
    "ss_85_3v6_rlo": Crossing("ss", 3.6, 1.89, 85, "low", "the same at the high supply, for back-off PAE"),
    "ff_85_3v0_rlo": Crossing("ff", 3.0, 1.71, 85, "low", "fast and hot at the low supply"),
    "ff_85_3v0_rhi": Crossing("ff", 3.0, 1.71, 85, "high", "the same with the passives against the devices"),
    "ff_m20_3v6_rhi": Crossing("ff", 3.6, 1.89, -20, "high", "fast and cold with the passives against the devices, for the most gain and mu"),
    "ff_85_3v6_rlo": Crossing("ff", 3.6, 1.89, 85, "low", "fast and hot at the high supply, for back-off PAE"),
}


def fail(message):
    raise SystemExit(f"crossings: {message}")


def relative(path):
    """A path from the project's root, or the absolute one outside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def commit():
    """Short commit of the tree, with -dirty when it holds changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as error:
        fail(f"git cannot name the commit: {error}")
    return head + ("-dirty" if changed else "")


def prepare(folder, runs, crossings, benches, command):
    unknown = [name for name in crossings if name not in CROSSINGS]
    if unknown:
        fail(f"unknown crossings {', '.join(unknown)} (known: {', '.join(CROSSINGS)})")
    if not crossings or not benches:
        fail("no crossing or no bench to run")
    with (ROOT / CONFIG).open("rb") as handle:
        known = [bench["name"] for bench in tomllib.load(handle)["bench"]]
    unknown = [name for name in benches if name not in known]
    if unknown:
        fail(f"unknown benches {', '.join(unknown)} (known: {', '.join(known)})")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the crossings as corners
    lines = ["# Crossings of the specification's range, written by benches/crossings.py"]
    for name, crossing in CROSSINGS.items():
        lines += [
            "",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{crossing.process}"',
            f"vdd = {crossing.vdd}",
            f"temp = {crossing.temp}",
            f'res = "{crossing.passives}"',
            f'cap = "{crossing.passives}"',
            f"params = {{vdd18 = {crossing.vdd18}}}",
        ]
    (folder / "corners.toml").write_text("\n".join(lines) + "\n")

    # Write the configuration that adds them
    (folder / "birange_pa.toml").write_text(
        "# The amplifier's configuration with the crossings as more corners, written by benches/crossings.py\n"
        f'include = ["{CONFIG}", "{relative(folder / "corners.toml")}"]\n'
    )

    # Record what this run is
    record = {"command": command, "commit": commit(), "configuration": relative(folder / "birange_pa.toml"),
              "runs": relative(runs), "crossings": crossings, "benches": benches}
    (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"crossings: {len(crossings)} {plural(crossings, 'crossing', 'crossings')} and {len(benches)} "
          f"{plural(benches, 'bench', 'benches')} at {record['commit']}, "
          f"configuration {record['configuration']}, runs in {record['runs']}")


def read_table(path):
    """signoff's spec/table.md: row label to its cells."""
    if not path.is_file():
        fail(f"{relative(path)} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(cells) < 2 or cells[0] != HEADER or set(cells[1]) != {"---"}:
        fail(f"{relative(path)} does not start with the table header {' | '.join(HEADER)}")
    table = {}
    for line, row in zip(lines[2:], cells[2:]):
        if len(row) != len(HEADER):
            fail(f"unparsed line in {relative(path)}: {line}")
        table[row[0]] = dict(zip(HEADER, row))
    return table


def read_values(path):
    """signoff's spec/values.csv: (row, where) pairs with their netlist."""
    if not path.is_file():
        fail(f"{relative(path)} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            fail(f"{relative(path)} lacks the columns row, where, value and netlist")
        return list(reader)


def read_status(path):
    if not path.is_file():
        fail(f"{relative(path)} is missing: the run of this bench did not finish")
    text = path.read_text().strip()
    if not text.isdigit():
        fail(f"{relative(path)} holds no exit status: {text!r}")
    return int(text)


def bench_results(runs, crossing, bench, expected, specs):
    """The worst figure and verdict of each expected row of one bench at one crossing."""
    out = runs / crossing / bench
    log = relative(out) + ".log"
    print(f"crossings: reading {bench} at {crossing}")
    status = read_status(Path(str(out) + ".status"))
    if status not in (0, 1):
        fail(f"{bench} at {crossing}: signoff sim exited with {status}, read {log}")
    table = read_table(out / "spec/table.md")
    values = read_values(out / "spec/values.csv")

    # Match signoff's rows to the configuration's
    labels = {specs[name].get("about", name): name for name in expected}
    unknown = [label for label in table if label not in labels]
    if unknown:
        fail(f"{bench} at {crossing}: rows that this bench should not have: {'; '.join(unknown)}")
    if not expected and status != 0:
        fail(f"{bench} at {crossing} has no row without samples, and signoff sim exited with {status}: "
             f"a run failed, read {log}")

    results = {}
    for label, name in labels.items():
        if label not in table:
            fail(f"{bench} at {crossing}: row {name} is missing from its table, read {log}")
        row = table[label]
        figures = [value for value in values if value["row"] == name and value["where"].split()[:1] == [crossing]]
        if not figures and row["Status"].startswith("not measured"):
            UNMEASURED.append(f"{bench} at {crossing}: row {name} is {row['Status']}, read {log}")
            results[name] = dict(row, Worst="-", Status="not measured")
            continue
        if not figures or not row["Worst"]:
            fail(f"{bench} at {crossing}: row {name} has no figure ({row['Status']}), read {log}")
        if row["Where"].split()[:1] != [crossing]:
            fail(f"{bench} at {crossing}: row {name} was judged at {row['Where']}")
        allowed = {"configured", "schematic"} if bench in SCHEMATIC_BENCHES else {"configured"}
        if not re.match(r"(met|missed)\b", row["Status"]) or ("schematic" in row["Status"] and "schematic" not in allowed):
            fail(f"{bench} at {crossing}: row {name} is {row['Status']}, read {log}")
        netlists = {value["netlist"] for value in figures}
        if not netlists or not netlists <= allowed:
            fail(f"{bench} at {crossing}: row {name} ran on the {', '.join(sorted(netlists))} netlist")
        results[name] = row
    if status != 0 and all(row["Status"].startswith("met") for row in results.values()):
        fail(f"{bench} at {crossing}: every row was met, but signoff sim exited with {status}, read {log}")
    return results


def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def plural(items, one, more):
    return one if len(items) == 1 else more


def bench_of(spec):
    return spec["figure"].split(".")[0]


def section_text(record, specs, corners, results, benches_without_rows):
    crossings = record["crossings"]
    names = [name for name in specs if name in results]

    # Describe the crossings
    blocks = [
        "## Crossings",
        "The locked corners pair ss devices with high resistors and capacitors and ff devices with low "
        "ones. The specification's range (ss to ff, -20 to 85 C, VDDPA 3.0 to 3.6 V with vdd18 from 1.71 "
        "to 1.89 V, resistors and capacitors high or low) also holds the crossings below. You can run a "
        "part of them with `make crossings CROSSINGS=\"ss_85_3v0_rlo\" CROSSING_BENCHES=\"backoff pout\"`, "
        "which rewrites this section for that part.",
        ["| crossing | process | VDDPA, V | vdd18, V | temperature, C | resistors and capacitors | what it probes |",
         "|---|---|---|---|---|---|---|"]
        + [f"| {name} | {CROSSINGS[name].process} | {CROSSINGS[name].vdd} | {CROSSINGS[name].vdd18} "
           f"| {CROSSINGS[name].temp} | {CROSSINGS[name].passives} | {CROSSINGS[name].probes} |" for name in crossings],
    ]

    # Tabulate signoff's figures and verdicts
    blocks.append(
        f"The figures below come from `{record['command']}` at commit {record['commit']}. It runs "
        f"`signoff sim {record['configuration']} BENCH --corner CROSSING --samples 0` for each of the benches "
        f"{listing(record['benches'])} at each crossing, on the extracted layout of the five drawn blocks "
        f"({listing(DRAWN)}) with no mismatch samples. Each cell is the worst figure of the row at that "
        f"crossing with signoff's verdict, both read from the run's spec/table.md.")
    table = ["| row | limit | unit | " + " | ".join(crossings) + " |", "|---|---|---|" + "---|" * len(crossings)]
    for name in names:
        first = results[name][crossings[0]]
        cells = [f"{results[name][crossing]['Worst']} {results[name][crossing]['Status']}" for crossing in crossings]
        table.append(f"| {name} | {first['Limit']} | {first['Unit']} | " + " | ".join(cells) + " |")
    blocks.append(table)
    missed = [f"{name} at {crossing}" for name in names for crossing in crossings
              if results[name][crossing]["Status"].startswith("missed")]
    blocks.append(f"Missed: {listing(missed)}." if missed else "No row is missed at these crossings.")
    unmeasured = [f"{name} at {crossing}" for name in names for crossing in crossings
                  if results[name][crossing]["Status"] == "not measured"]
    if unmeasured:
        blocks.append(f"Not measured, because a run of the row could not be decided (the target fails on "
                      f"these): {listing(unmeasured)}.")

    # Say why signoff calls the whole-IP rows schematic
    whole = [name for name in names if bench_of(specs[name]) in SCHEMATIC_BENCHES]
    if whole:
        blocks.append(
            f"signoff marks {listing(whole)} \"on the schematic\", because the whole-IP bench runs the "
            "sequencer as the kit's standard cells from their SPICE netlist; the five blocks are extracted "
            "there as in every other run.")

    # Say where a row's own settings change what is judged
    some = [name for name in names if set(specs[name].get("corners", corners)) != set(corners)]
    if some:
        blocks.append(
            "The configuration names only some corners for "
            + listing(f"{name} ({', '.join(specs[name]['corners'])})" for name in some)
            + ". `--corner` puts the crossing in place of a row's own corners, so signoff judges these rows "
            "at every crossing, where neither the specification nor the project asks for them.")
    moved = [name for name in names if CORNER_PARAMETERS & set(specs[name].get("at", {}))]
    if moved:
        keys = sorted({key for name in moved for key in specs[name]["at"]} & CORNER_PARAMETERS)
        blocks.append(f"The `at` settings of {listing(moved)} replace the crossing's own {listing(keys)}.")
    swept = [name for name in names if set(specs[name].get("at", {})) - CORNER_PARAMETERS]
    if swept:
        blocks.append(f"For {listing(swept)} the cell is the worst over the row's `at` settings.")

    # Name what is left out
    if benches_without_rows:
        blocks.append(
            f"The {listing(benches_without_rows)} {plural(benches_without_rows, 'bench', 'benches')} ran at every "
            "crossing without a failed run, but every row they feed needs mismatch samples, so they add no row here.")
    sampled = [name for name in specs if specs[name].get("samples") and name not in results]
    if sampled:
        blocks.append(f"Rows with mismatch samples are left out, because the runs have none: {listing(sampled)}.")
    idle = [name for name in specs if name not in results and name not in sampled]
    if idle:
        benches = sorted({bench_of(specs[name]) for name in idle})
        blocks.append(f"The rows of the benches that did not run here ({listing(benches)}) are left out: "
                      f"{listing(idle)}.")

    text = []
    for block in blocks:
        if isinstance(block, list):
            text.append("\n".join(block))
        else:
            text.append(textwrap.fill(block, WIDTH, break_long_words=False, break_on_hyphens=False))
    return "\n\n".join(text) + "\n"


def write_section(doc, text):
    """Put text in place of the doc's Crossings section, up to its Earlier runs."""
    if not doc.is_file():
        fail(f"{relative(doc)} is missing")
    lines = doc.read_text().splitlines(keepends=True)
    starts = [k for k, line in enumerate(lines) if line.rstrip() == "## Crossings"]
    if len(starts) != 1:
        fail(f"{relative(doc)} holds {len(starts)} '## Crossings' headings, not one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines))
                if lines[k].startswith("## ") or lines[k].rstrip() == "### Earlier runs"), len(lines))
    tail = lines[end:]
    doc.write_text("".join(lines[:start]) + text + ("\n" if tail else "") + "".join(tail))


def section(folder, doc):
    path = folder / "run.json"
    if not path.is_file():
        fail(f"{relative(path)} is missing: run make crossings")
    record = json.loads(path.read_text())
    runs = ROOT / record["runs"]
    specs = rows()
    with LIMITS.open("rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]

    # Gather each bench at each crossing
    results = {}
    benches_without_rows = []
    for bench in record["benches"]:
        expected = [name for name, spec in specs.items() if bench_of(spec) == bench and not spec.get("samples")]
        if not expected:
            benches_without_rows.append(bench)
        for crossing in record["crossings"]:
            for name, row in bench_results(runs, crossing, bench, expected, specs).items():
                results.setdefault(name, {})[crossing] = row
    if not results:
        fail("no bench of this run has a row without mismatch samples")

    write_section(doc, section_text(record, specs, corners, results, benches_without_rows))
    print(f"crossings: wrote the Crossings section of {relative(doc)}, {len(results)} rows at "
          f"{len(record['crossings'])} {plural(record['crossings'], 'crossing', 'crossings')}")
    if UNMEASURED:
        fail("rows not measured:\n  " + "\n  ".join(UNMEASURED))


def main():
    parser = argparse.ArgumentParser(description="crossings of the specification's range")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("names")
    start = commands.add_parser("prepare")
    start.add_argument("folder", type=Path)
    start.add_argument("--runs", type=Path, required=True)
    start.add_argument("--crossings", nargs="+", required=True)
    start.add_argument("--benches", nargs="+", required=True)
    start.add_argument("--command", required=True)
    write = commands.add_parser("section")
    write.add_argument("folder", type=Path)
    write.add_argument("doc", type=Path)
    arguments = parser.parse_args()

    if arguments.action == "names":
        print(" ".join(CROSSINGS))
    elif arguments.action == "prepare":
        prepare(arguments.folder, arguments.runs, arguments.crossings, arguments.benches, arguments.command)
    else:
        section(arguments.folder, arguments.doc)


if __name__ == "__main__":
    main()
