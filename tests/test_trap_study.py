import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("trap_run", "studies/trap/run.py")
tables = load("tables", "doc/tables.py")

SCHEMATIC_CELLS = "* The cells of bench zcg\n* balun_in\n.subckt balun_in A B\n.ends\n* pa_array\n.subckt pa_array A\n.ends\n"
EXTRACTED_CELLS = "* The cells of bench zcg\n* pa_array, extracted by the project\n* pa_array\n.subckt pa_array A\n.ends\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, netlist", [(SCHEMATIC_CELLS, "schematic"), (EXTRACTED_CELLS, "extracted")])
def test_netlist_read_from_the_cells_file(tmp_path, text, netlist):
    assert study.netlist_ran(write(tmp_path / "cells.spice", text)) == netlist


@pytest.mark.parametrize("text", ["", "* balun_in\n", "* pa_array\n* balun_in, extracted by Magic\n",
                                  "* pa_array, extracted\n"])
def test_cells_file_naming_no_known_netlist_fails(tmp_path, text):
    with pytest.raises(RuntimeError):
        study.netlist_ran(write(tmp_path / "cells.spice", text))


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        study.netlist_ran(tmp_path / "cells.spice")


def fake_signoff(cells, figures="imd3_lower_3db_dbc = -27.5\nimd3_upper_3db_dbc = -26.5\n", corner=None):
    """A stand-in for signoff sim that writes what a run folder holds."""
    def run(command, cwd, **options):
        bench, where = command[3], corner or command[command.index("--corner") + 1]
        spec = Path(cwd) / command[command.index("--out") + 1] / "spec"
        write(spec / "values.csv", f"row,where,value,unit,netlist\nimd3_asym,{where},1.0,dB,schematic\n")
        write(spec / bench / command[command.index("--corner") + 1] / "cells.spice", cells)
        write(spec / bench / command[command.index("--corner") + 1] / "command.log", f"twotone runner\n{figures}")
        return subprocess.CompletedProcess(command, 0)
    return run


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "WORK", tmp_path)
    return tmp_path


@pytest.mark.parametrize("netlist, cells", [("schematic", SCHEMATIC_CELLS), ("extracted", EXTRACTED_CELLS)])
def test_run_records_its_netlist_and_sidebands(work, monkeypatch, netlist, cells):
    commands = []
    run = fake_signoff(cells)
    monkeypatch.setattr(study.subprocess, "run", lambda command, **options: commands.append(command) or run(command, **options))
    rows = study.simulate("open", work, netlist, "twotone", "tt")
    assert [row["row"] for row in rows] == ["imd3_asym", "imd3_lower_3db_dbc", "imd3_upper_3db_dbc"]
    assert {row["netlist"] for row in rows} == {netlist}
    assert rows[2]["value"] == "-26.5"
    assert ("--schematic" in commands[0]) == (netlist == "schematic")
    assert commands[0][commands[0].index("--out") + 1] == str(Path("build/signoff") / f"{netlist}.twotone.tt")


@pytest.mark.parametrize("netlist, cells", [("schematic", EXTRACTED_CELLS), ("extracted", SCHEMATIC_CELLS)])
def test_run_on_the_other_netlist_fails(work, monkeypatch, netlist, cells):
    monkeypatch.setattr(study.subprocess, "run", fake_signoff(cells))
    with pytest.raises(RuntimeError, match="simulated on the"):
        study.simulate("baseline", work, netlist, "zcg", "tt")


def test_run_without_a_sideband_fails(work, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", fake_signoff(EXTRACTED_CELLS, figures="imd3_lower_3db_dbc = -27.5\n"))
    with pytest.raises(RuntimeError, match="imd3_upper_3db_dbc"):
        study.simulate("baseline", work, "extracted", "twotone", "tt")


def test_run_at_another_corner_fails(work, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", fake_signoff(SCHEMATIC_CELLS, corner="ff_hot"))
    with pytest.raises(RuntimeError, match="corner"):
        study.simulate("baseline", work, "schematic", "zcg", "tt")


def test_run_that_wrote_no_values_fails(work, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 1))
    with pytest.raises(RuntimeError, match="no values.csv"):
        study.simulate("baseline", work, "schematic", "zcg", "tt")


def test_no_two_runs_of_a_copy_share_a_folder():
    for variant, netlists in study.VARIANTS.items():
        folders = [study.run_folder(netlist, bench, corner)
                   for netlist in netlists for bench in study.BENCHES for corner in study.CORNERS]
        assert len(set(folders)) == len(folders), variant
    assert study.PARALLEL <= 2


def test_open_patch_changes_only_the_bonds(tmp_path):
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    with open(ROOT / "studies" / "trap" / "open.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch, check=True)
    before = (ROOT / "circuits" / "trap_l.spice").read_text().splitlines()
    after = (tmp_path / "circuits" / "trap_l.spice").read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 8
    assert all(re.fullmatch(r"L[0-7] pad[0-7] n[0-7] 0\.45u", new) and new == old.replace("0.45n", "0.45u")
               for old, new in changed)


def asymmetry(variant, netlist, corner, value):
    return {"variant": variant, "bench": "twotone", "row": "imd3_asym", "where": corner, "value": value,
            "unit": "dB", "netlist": netlist}


def study_values(skip=()):
    found = {("baseline", "schematic"): (0.8, 1.0, 0.4), ("removed", "schematic"): (1.4, 1.6, 1.1),
             ("detuned_low", "schematic"): (0.9, 1.1, 0.5), ("baseline", "extracted"): (1.2, 1.3, 1.1),
             ("open", "extracted"): (1.3, 1.5, 1.2)}
    return [asymmetry(variant, netlist, corner, value) for (variant, netlist), values in found.items()
            for corner, value in zip(tables.CORNERS, values) if (variant, netlist, corner) not in skip]


def test_trap_worth_against_the_baseline_on_the_same_netlist():
    lines = tables.trap_worth(study_values())
    assert lines[0] == "| Netlist | Trap taken out by | tt | ss_cold | ff_hot |"
    assert lines[2:] == ["| schematic | removed | +0.60 dB | +0.60 dB | +0.70 dB |",
                         "| extracted | open | +0.10 dB | +0.20 dB | +0.10 dB |"]


@pytest.mark.parametrize("skip", [(("baseline", "extracted", "ss_cold"),), (("open", "extracted", "ff_hot"),)])
def test_trap_worth_without_a_run_fails(skip):
    with pytest.raises(SystemExit):
        tables.trap_worth(study_values(skip))


def test_trap_worth_without_a_variant_that_removes_the_trap_fails():
    with pytest.raises(SystemExit):
        tables.trap_worth([row for row in study_values() if row["variant"] not in tables.WITHOUT_TRAP])


@pytest.mark.parametrize("line, run", [
    ("# generated by studies/trap/run.py (make trap-study) at commit 1a2b3c4", "make trap-study at commit 1a2b3c4"),
    ("# generated by studies/trap/run.py (make trap-study) at commit 1a2b3c4 with local changes",
     "make trap-study at commit 1a2b3c4, with changes not yet committed")])
def test_study_run_named_from_the_first_line(tmp_path, line, run):
    assert tables.study_run(write(tmp_path / "trap_study.csv", f"{line}\nvariant,bench\n")) == run


@pytest.mark.parametrize("text", ["", "variant,bench\n", "# generated by studies/trap/run.py (make trap-study), schematic netlists\n",
                                  "# generated by studies/trap/run.py (make trap-study) at commit \n"])
def test_study_without_its_run_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        tables.study_run(write(tmp_path / "trap_study.csv", text))


def test_rst_sentence_block_stays_a_paragraph():
    text = "a\n.. trap-run: generated by doc/tables.py\n.. end trap-run\nb\n"
    rewritten = tables.rewrite(text, {"trap-run": ["The run."]}, tables.RST_BLOCK)
    assert rewritten == "a\n.. trap-run: generated by doc/tables.py\n\nThe run.\n\n.. end trap-run\nb\n"
    assert tables.rewrite(rewritten, {"trap-run": ["The run."]}, tables.RST_BLOCK) == rewritten
