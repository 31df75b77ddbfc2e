import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stilt import fidelity
from stilt.fidelity import SweepError, Variant, digest_differences, read_digest, write_digest, write_doc
from stilt.rules import deck_files, kit_root

CASES = Path(__file__).resolve().parent / "cases" / "sweep_digest"
ROOT = fidelity.ROOT
DECK = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/"
JSON = DECK + "rule_decks/sg13g2_tech_default.json"


def test_digest_matches_the_checked_out_files():
    differences = digest_differences(ROOT / "doc" / "rules.rst")
    assert not differences, "the sweep table is stale, rerun make fidelity: " + ", ".join(differences)


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    for folder in ("stilt", "cells", "rules", "signoff"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "rules.rst", root / "doc" / "rules.rst")
    write_digest(root / "doc" / "rules.rst", root)
    return root


def differences(root):
    return sorted(digest_differences(root / "doc" / "rules.rst", root))


def append(path, text):
    with open(path, "a") as stream:
        stream.write(text)


def test_digest_only_command_and_unchanged_tree(tree):
    doc = tree / "doc" / "rules.rst"
    doc.write_text((ROOT / "doc" / "rules.rst").read_text())
    result = subprocess.run([sys.executable, "-m", "stilt.fidelity", "--digest-only", "doc/rules.rst"],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert differences(tree) == []

    listed = read_digest(doc)
    kit = [name for name in listed if name.startswith("$PDK_ROOT/")]
    assert kit == sorted(kit)
    for name in (DECK + "ihp-sg13g2.drc", JSON, DECK + "rule_decks/sg13g2_maximal.drc",
                 DECK + "rule_decks/beol/5_16_metal1.drc", DECK + "rule_decks/layers_def.drc"):
        assert name in kit
    assert not [name for name in kit if name.startswith((DECK + "images/", DECK + "docs/"))]
    for name in ("stilt/build.py", "stilt/route.py", "stilt/views/lef.py", "stilt/fidelity.py",
                 "stilt/wells.py", "cells/lsdn_x1.cdl", "cells/library.toml", "rules/margins.toml",
                 "signoff/stilt.toml", "signoff/stilt.limits.toml"):
        assert name in listed
    assert "stilt/railbands.py" not in listed and "stilt/views/liberty.py" not in listed


def test_lef_writer_edit_is_named(tree):
    append(tree / "stilt" / "views" / "lef.py", "\n")
    assert differences(tree) == ["changed: stilt/views/lef.py"]


def test_cell_netlist_edit_is_named(tree):
    path = tree / "cells" / "lsdn_x1.cdl"
    path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n", 1))
    assert differences(tree) == ["changed: cells/lsdn_x1.cdl"]


def test_module_that_the_build_imports_is_added(tree):
    (tree / "stilt" / "spare.py").write_text("")
    (tree / "stilt" / "unused.py").write_text("")
    build = tree / "stilt" / "build.py"
    build.write_text("import stilt.spare\n" + build.read_text())
    assert differences(tree) == ["added: stilt/spare.py", "changed: stilt/build.py"]


def test_listed_file_missing_and_new_file(tree):
    (tree / "cells" / "lsdn_x1.toml").unlink()
    (tree / "rules" / "extra.toml").write_text("")
    assert differences(tree) == ["added: rules/extra.toml", "missing: cells/lsdn_x1.toml"]


def test_signoff_include_is_followed(tree):
    (tree / "signoff" / "stilt.limits.toml").unlink()
    with pytest.raises(SweepError, match=r"signoff/stilt.limits.toml: not found \(included by signoff/stilt.toml\)"):
        differences(tree)

    config = tree / "signoff" / "stilt.toml"
    config.write_text(config.read_text().replace('"signoff/stilt.limits.toml"', '"../outside.toml"'))
    with pytest.raises(SweepError, match="'../outside.toml' is not a file inside the repository"):
        differences(tree)


def test_build_that_cannot_import_fails(tree):
    build = tree / "stilt" / "build.py"
    build.write_text("import stilt.nomodule\n" + build.read_text())
    with pytest.raises(SweepError, match="cannot import stilt.build.*nomodule"):
        differences(tree)


def test_kit_files_follow_pdk_root(tree, tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    folder = deck_files()[0].parent
    shutil.copytree(folder, kit / folder.relative_to(kit_root().absolute()),
                    ignore=shutil.ignore_patterns(*fidelity.DECK_SKIPPED))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert differences(tree) == []

    json = kit / JSON.removeprefix("$PDK_ROOT/")
    json.write_bytes(json.read_bytes() + b" ")
    assert differences(tree) == [f"changed: {JSON}"]

    metal1 = DECK + "rule_decks/beol/5_16_metal1.drc"
    (kit / metal1.removeprefix("$PDK_ROOT/")).unlink()
    assert differences(tree) == [f"changed: {JSON}", f"missing: {metal1}"]

    (kit / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc").unlink()
    with pytest.raises(SweepError, match="sg13g2_maximal.drc: cannot read"):
        differences(tree)


def test_wrong_kit_fails(tree, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SweepError, match="nokit/.*deck main file not found"):
        differences(tree)


def test_table_without_digest_fails(tmp_path):
    with pytest.raises(SweepError, match="no sweep digest"):
        read_digest(CASES / "no_digest.rst")

    # the sweep puts the digest right below its table
    doc = tmp_path / "rules.rst"
    shutil.copy(CASES / "no_digest.rst", doc)
    files = {"cells/a.cdl": "a" * 64, "$PDK_ROOT/b.json": "b" * 64}
    write_doc(doc, ["table"], files)
    text = doc.read_text()
    assert text.index(fidelity.END) < text.index(fidelity.DIGEST_BEGIN)
    assert read_digest(doc) == files


def test_garbled_digest_fails():
    with pytest.raises(SweepError, match=r"garbled_digest.rst:32: garbled sweep digest, not a SHA-256"):
        read_digest(CASES / "garbled_digest.rst")


@pytest.mark.parametrize("edit, message", [
    (lambda text, digest: text.replace(digest, "0" * 64, 1), "combined SHA-256 does not match"),
    (lambda text, digest: text.replace(f"     - ``{digest}``\n", "", 1), "not a SHA-256"),
    (lambda text, digest: text.replace("``cells/b.cdl``", "``cells/a.cdl``"), "file listed twice"),
    (lambda text, digest: text.replace(f"   * - ``cells/b.cdl``\n     - ``{digest}``\n", ""),
     "3 files stated but 2 listed"),
    (lambda text, digest: text.replace(f"     - ``{digest}``", f"     - ``{digest[:-1]}``"), "not a SHA-256"),
    (lambda text, digest: text.replace("   * - file\n", "   * - name\n"), "expected '\\* - file'"),
    (lambda text, digest: text.replace(".. list-table::", "stray\n\n.. list-table::"), "expected '.. list-table::'"),
    (lambda text, digest: text.replace("Combined SHA-256 of the", "Digest of the"), "no combined SHA-256"),
    (lambda text, digest: text.replace(".. sweep digest end", ".. sweep digest begin\n.. sweep digest end"),
     "needs one"),
])
def test_edited_digest_fails(tmp_path, edit, message):
    doc = tmp_path / "rules.rst"
    shutil.copy(CASES / "no_digest.rst", doc)
    files = {"cells/a.cdl": "a" * 64, "cells/b.cdl": "b" * 64, "stilt/c.py": "c" * 64}
    write_doc(doc, ["table"], files)
    doc.write_text(edit(doc.read_text(), "b" * 64))
    with pytest.raises(SweepError, match=message):
        read_digest(doc)


def test_empty_digest_fails(tmp_path):
    doc = tmp_path / "rules.rst"
    doc.write_text((CASES / "no_digest.rst").read_text() + "\n.. sweep digest begin\n\n.. sweep digest end\n")
    with pytest.raises(SweepError, match="the sweep digest is empty"):
        read_digest(doc)


@pytest.mark.parametrize("after, status", [("a", 0), ("b", 1)])
def test_file_changed_during_the_sweep_leaves_the_doc(tmp_path, monkeypatch, capsys, after, status):
    doc = tmp_path / "rules.rst"
    shutil.copy(CASES / "no_digest.rst", doc)
    digests = iter([{"stilt/route.py": "a" * 64}, {"stilt/route.py": after * 64}])
    monkeypatch.setattr(fidelity, "current_digest", lambda root=ROOT: next(digests))
    results = {"iso_and_x1": {check: "pass" for check in fidelity.CHECKS}}
    base = Variant("base", sites={"iso_and_x1": 4}, results=results)
    variant = Variant("M1_b", 0.18, 0.2, sites={"iso_and_x1": 4}, results=results)
    monkeypatch.setattr(fidelity, "sweep", lambda *arguments: (base, [variant]))

    arguments = ["M1_b", "--cells", "iso_and_x1", "--out", str(tmp_path / "out"), "--doc", str(doc)]
    assert fidelity.main(arguments) == status
    if status:
        assert "files changed during the sweep" in capsys.readouterr().err
        assert doc.read_text() == (CASES / "no_digest.rst").read_text()
    else:
        assert read_digest(doc) == {"stilt/route.py": "a" * 64}
