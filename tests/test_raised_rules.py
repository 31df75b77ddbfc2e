import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "raised_rules"
BASE_SITES = {"iso_and_x1": 4, "lsup_xc_x1": 20}


def build(cells, out, margins=None, root=REPO):
    command = [sys.executable, "-m", "stilt.build", *cells, "--out", str(out)]
    if margins is not None:
        command += ["--margins", str(margins)]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)


def judge(cells, gds, out, root=REPO):
    """drc and lvs items of each cell from signoff's report of a run on the given layout folder."""
    command = ["signoff", "run", "signoff/stilt.toml", "--only", "drc,lvs", "-D", f"gds={gds}",
               "--out", str(out)]
    subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=1200)
    report = json.loads((out / "report.json").read_text())
    items = {}
    for check in ("drc", "lvs"):
        for item in report["checks"][check]["items"]:
            cell = item["name"].split("/")[0]
            if cell in cells:
                items[f"{check}:{item['name']}"] = item["status"]
    return items


def sites(text):
    widths = {}
    for line in text.splitlines():
        cell, _, count = line.partition(": ")
        widths[cell] = int(count.split()[0])
    return widths


@pytest.mark.parametrize("margins", ["cnt_f_150.toml", "act_b_400.toml", "m1_b_185.toml", "mn_c1_60.toml"])
def test_raised_entry_gives_a_clean_cell(tmp_path, margins):
    cells = sorted(BASE_SITES)
    result = build(cells, tmp_path / "gds", CASES / margins)
    assert result.returncode == 0, result.stderr
    widths = sites(result.stdout)
    assert all(widths[cell] >= BASE_SITES[cell] for cell in cells), widths

    items = judge(cells, tmp_path / "gds", tmp_path / "signoff")
    for cell in cells:
        assert items.get(f"drc:{cell}") == "pass", items
        assert items.get(f"lvs:{cell}") == "pass", items
    assert all(status == "pass" for status in items.values()), items


def test_contact_to_gate_raised_past_the_rows_stops(tmp_path):
    result = build(["iso_and_x1"], tmp_path / "gds", CASES / "cnt_e_300.toml")
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("stilt: "), result.stderr
    assert "cnt_e_300.toml" in lines[0] and "Cnt_e" in lines[0]
    assert not (tmp_path / "gds" / "iso_and_x1.gds").exists()


def copy_project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(REPO, root, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    return root


def edit_device(root, cell, device, old, new):
    path = root / "cells" / f"{cell}.cdl"
    lines = path.read_text().splitlines(keepends=True)
    hits = [k for k, line in enumerate(lines) if line.startswith(device + " ")]
    assert len(hits) == 1 and old in lines[hits[0]]
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    path.write_text("".join(lines))


def test_copies_are_drawn_and_match(tmp_path):
    root = copy_project(tmp_path)
    edit_device(root, "iso_and_x1", "MN2", "m=1", "m=2")
    result = build(["iso_and_x1"], root / "build" / "gds", root=root)
    assert result.returncode == 0, result.stderr

    items = judge(["iso_and_x1"], root / "build" / "gds", tmp_path / "signoff", root=root)
    assert items.get("drc:iso_and_x1") == "pass", items
    assert items.get("lvs:iso_and_x1") == "pass", items


def test_gate_heads_of_two_nets_stop(tmp_path):
    root = copy_project(tmp_path)
    edit_device(root, "iso_and_x1", "MP0", "w=840.00n l=130.00n ng=1", "w=1.68u l=130.00n ng=2")
    result = build(["iso_and_x1"], root / "build" / "gds", root=root)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1, result.stderr
    assert "net A" in lines[0] and "net EN" in lines[0]
