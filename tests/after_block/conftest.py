from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@dataclass
class BlockRun:
    work: Path
    out: Path
    fixed: Path


# these cases edit copies of the outputs of make block, which runs them right after the flow
@pytest.fixture(scope="session")
def block_run():
    run = BlockRun(ROOT / "build" / "block-work", ROOT / "build" / "block",
                   ROOT / "build" / "block-place" / "fixed_cells.tcl")
    missing = [str(path) for path in (run.work, run.out, run.fixed) if not path.exists()]
    if missing:
        pytest.fail(f"no block run to copy, run make block first: {', '.join(missing)} missing")
    return run
