"""The planted rule fault moves drawn geometry.

signoff counts the fault as not caught while cells of the library are not drawn yet, so this test
stands in: the patched reader must draw contacts closer than the deck's Cnt.b, and the clean one
must not.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.layers import layer_index
from stilt.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("iso_and_x1", "lsup_xc_x1")


def build_copy(tmp_path, patch=None):
    copy = tmp_path / "copy"
    for folder in ("stilt", "cells", "rules"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], cwd=copy,
                       check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "stilt.build", *CELLS, "--out", "gds"], cwd=copy,
                   check=True, capture_output=True)
    return copy / "gds"


def contact_pairs_under(folder, spacing):
    count = 0
    for cell in CELLS:
        layout = db.Layout()
        layout.read(str(folder / f"{cell}.gds"))
        cuts = db.Region(layout.top_cell().begin_shapes_rec(layer_index(layout, "Cont")))
        count += cuts.space_check(spacing).count()
    return count


@pytest.fixture(scope="module")
def spacing():
    return load_rules().nm("Cnt_b")


def test_clean_build_keeps_contact_spacing(tmp_path, spacing):
    assert contact_pairs_under(build_copy(tmp_path), spacing) == 0


def test_lowered_rule_draws_contacts_closer(tmp_path, spacing):
    folder = build_copy(tmp_path, "tests/faults/rule_entry_lowered.patch")
    assert contact_pairs_under(folder, spacing) > 0
    assert contact_pairs_under(folder, spacing - 10) == 0
