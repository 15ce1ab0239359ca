# Crossings section

import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/crossings.py"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
DOC = """# Corner tables

## Drive sweep

Kept as it is.

## Crossings

Placeholder.

### Earlier runs

An earlier table.

## Next

Kept too.
"""


def about(name):
    for path in ["signoff/birange_pa.limits.toml", "signoff/birange_pa.toml"]:
        with (ROOT / path).open("rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec["name"] == name:
                    return spec["about"]
    raise KeyError(name)


def write_run(folder, crossing, bench, rows, status, netlist="configured"):
    """One bench's spec/table.md, values.csv and exit status at one crossing."""
    out = folder / crossing / bench
    (out / "spec").mkdir(parents=True)
    table = "".join(f"| {about(name)} | at most 12 | {value} | mA | {crossing} | {value} | {value} | {verdict} |\n"
                    for name, value, verdict in rows)
    (out / "spec/table.md").write_text(HEADER + table)
    values = "".join(f"{name},{crossing},{value},mA,{netlist}\n" for name, value, _ in rows)
    (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / crossing / f"{bench}.status").write_text(f"{status}\n")


@pytest.fixture
def run(tmp_path):
    record = {"command": "make crossings", "commit": "0000000", "configuration": "build/crossings/birange_pa.toml",
              "runs": str(tmp_path / "runs"), "crossings": ["ss_85_3v0_rlo", "ff_m20_3v6_rhi"], "benches": ["iq"]}
    (tmp_path / "run.json").write_text(json.dumps(record))
    (tmp_path / "doc.md").write_text(DOC)
    write_run(tmp_path / "runs", "ss_85_3v0_rlo", "iq",
              [("iq_backoff", "5.8", "met"), ("iq_backoff_code15", "5.8", "met")], 0)
    write_run(tmp_path / "runs", "ff_m20_3v6_rhi", "iq",
              [("iq_backoff", "13.1", "missed"), ("iq_backoff_code15", "13.1", "missed")], 1)
    return tmp_path


def add_bench(folder, bench):
    record = json.loads((folder / "run.json").read_text())
    record["benches"].append(bench)
    (folder / "run.json").write_text(json.dumps(record))


def section(folder):
    print(f"running the section writer on {folder}")
    return subprocess.run([sys.executable, str(SCRIPT), "section", str(folder), str(folder / "doc.md")],
                          capture_output=True, text=True)


def test_names_every_crossing():
    names = subprocess.run([sys.executable, str(SCRIPT), "names"], capture_output=True, text=True, check=True)
    assert len(names.stdout.split()) == 8


def test_writes_figures_and_verdicts(run):
    result = section(run)
    assert result.returncode == 0, result.stderr
    text = (run / "doc.md").read_text()
    assert "| iq_backoff | at most 12 | mA | 5.8 met | 13.1 missed |" in text
    assert "Missed: iq_backoff at ff_m20_3v6_rhi and iq_backoff_code15 at ff_m20_3v6_rhi." in text
    assert "Placeholder." not in text
    assert "Kept as it is." in text and "An earlier table." in text and "Kept too." in text

    # A second pass leaves one section
    assert section(run).returncode == 0
    assert (run / "doc.md").read_text() == text


def test_fails_on_a_missing_figure(run):
    values = run / "runs/ff_m20_3v6_rhi/iq/spec/values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "code15" not in line) + "\n")
    result = section(run)
    assert result.returncode != 0
    assert "iq_backoff_code15 has no figure" in result.stderr
    assert (run / "doc.md").read_text() == DOC


def test_fails_on_an_unmeasured_row(run):
    table = run / "runs/ss_85_3v0_rlo/iq/spec/table.md"
    table.write_text(table.read_text().replace("| 5.8 | mA | ss_85_3v0_rlo | 5.8 | 5.8 | met |",
                                               "|  |  |  |  |  | not measured |", 1))
    result = section(run)
    assert result.returncode != 0
    assert "no figure (not measured)" in result.stderr


def test_fails_on_a_bench_that_did_not_run(run):
    add_bench(run, "bias")
    result = section(run)
    assert result.returncode != 0
    assert "bias.status is missing" in result.stderr


def test_fails_when_a_bench_without_rows_failed(run):
    add_bench(run, "cmp")
    write_run(run / "runs", "ss_85_3v0_rlo", "cmp", [], 0)
    write_run(run / "runs", "ff_m20_3v6_rhi", "cmp", [], 1)
    result = section(run)
    assert result.returncode != 0
    assert "cmp at ff_m20_3v6_rhi has no row without samples, and signoff sim exited with 1" in result.stderr

    # Both clean runs pass and say that the bench adds no row
    (run / "runs/ff_m20_3v6_rhi/cmp.status").write_text("0\n")
    result = section(run)
    assert result.returncode == 0, result.stderr
    assert "The cmp bench ran at every crossing" in " ".join((run / "doc.md").read_text().split())


def test_fails_when_every_row_met_but_signoff_failed(run):
    (run / "runs/ss_85_3v0_rlo/iq.status").write_text("1\n")
    result = section(run)
    assert result.returncode != 0
    assert "every row was met, but signoff sim exited with 1" in result.stderr


def test_refuses_an_unknown_crossing(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "prepare", str(tmp_path), "--runs", str(tmp_path),
                             "--crossings", "nokit_hot", "--benches", "iq", "--command", "make crossings"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown crossings nokit_hot" in result.stderr


def test_takes_the_whole_ip_rows_on_the_schematic(run):
    print("checking that the self-test rows may run with the sequencer's cells as a schematic")
    add_bench(run, "top")
    for crossing in ["ss_85_3v0_rlo", "ff_m20_3v6_rhi"]:
        write_run(run / "runs", crossing, "top", [("selftest_tt", "1", "met on the schematic"),
                                                  ("selftest", "1", "met on the schematic")], 0, "schematic")
    result = section(run)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "on the schematic" in (run / "doc.md").read_text()


def test_refuses_another_bench_on_the_schematic(run):
    print("checking that a row of another bench on the schematic fails")
    for crossing in ["ss_85_3v0_rlo", "ff_m20_3v6_rhi"]:
        (run / "runs" / crossing / "iq").rename(run / "runs" / crossing / "iq_old")
        (run / "runs" / crossing / "iq.status").unlink()
        write_run(run / "runs", crossing, "iq", [("iq_backoff", "5.8", "met on the schematic"),
                                                 ("iq_backoff_code15", "5.8", "met on the schematic")], 0, "schematic")
    result = section(run)
    assert result.returncode != 0


def test_writes_an_unmeasured_row_and_fails(run):
    print("checking that a row that a run could not decide is written into the section and fails the target")
    for crossing in ["ss_85_3v0_rlo", "ff_m20_3v6_rhi"]:
        (run / "runs" / crossing / "iq").rename(run / "runs" / crossing / "iq_old")
        (run / "runs" / crossing / "iq.status").unlink()
    write_run(run / "runs", "ss_85_3v0_rlo", "iq", [("iq_backoff", "5.8", "met"), ("iq_backoff_code15", "5.8", "met")], 0)
    out = run / "runs" / "ff_m20_3v6_rhi" / "iq"
    (out / "spec").mkdir(parents=True)
    (out / "spec/table.md").write_text(HEADER + "".join(
        f"| {about(name)} | at most 12 |  | mA |  |  |  | not measured: 1 of 1 runs gave no value |\n"
        for name in ["iq_backoff", "iq_backoff_code15"]))
    (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    (run / "runs" / "ff_m20_3v6_rhi" / "iq.status").write_text("1\n")
    result = section(run)
    assert result.returncode != 0
    assert "not measured" in result.stdout + result.stderr
    assert "Not measured" in (run / "doc.md").read_text()
