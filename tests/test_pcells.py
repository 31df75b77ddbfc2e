import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from stilt.pcells.geometry import Chain, build_chain
from stilt.pcells.library import nm_list, register
from stilt.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_library_opens_in_klayout():
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    result = subprocess.run(
        [klayout, "-b", "-rm", str(ROOT / "klayout" / "stilt_library.py"),
         "-r", str(ROOT / "tests" / "cases" / "pcells" / "instantiate.py")],
        capture_output=True, text=True, timeout=120, env={**os.environ, "HOME": str(ROOT / "build")})
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("pcell ") == 5


def test_pcell_matches_the_generator_geometry(rules):
    register()
    layout = db.Layout()
    variant = layout.create_cell("MOSChain", "STILT", {"polarity": "n", "thick": True,
                                                       "widths": "2,1", "lengths": "0.45,0.5"})
    chain = build_chain(rules, Chain("n", True, [2000, 1000], [450, 500]))
    drawn = db.Region(variant.begin_shapes_rec(layout.layer(5, 0)))
    expected = db.Region([s.box for s in chain.shapes if s.layer == "GatPoly"])
    assert (drawn ^ expected).is_empty()


def test_chain_regions_have_contacts(rules):
    chain = build_chain(rules, Chain("n", False, [640, 640], [130, 130]))
    strips = [s for s in chain.shapes if s.role == "sd"]
    assert len(strips) == 3
    assert len([s for s in chain.shapes if s.role == "gate"]) == 2


def test_chain_too_narrow_for_a_contact_stops(rules):
    with pytest.raises(ValueError, match="holds no contact"):
        build_chain(rules, Chain("n", False, [250], [130]))


def test_gate_contact_closer_than_cnt_e_stops(rules):
    with pytest.raises(ValueError, match="Cnt.e"):
        build_chain(rules, Chain("n", False, [640], [130], contact_y=700))


def test_size_list_garbled_stops():
    with pytest.raises(ValueError, match="not a list"):
        nm_list("0.5,abc")
    with pytest.raises(ValueError, match="empty"):
        nm_list(" , ")
