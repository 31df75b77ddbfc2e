# stands in for signoff run CONFIG ... --out FOLDER; the first two arguments pick what it does and the cells

import json
import sys
import time
from pathlib import Path

mode, cells = sys.argv[1], sys.argv[2].split(",")
arguments = sys.argv[3:]
out = Path(arguments[arguments.index("--out") + 1])

if mode == "hang":
    time.sleep(60)
if mode == "silent":
    sys.exit(0)
if mode == "error":
    print("SIGNOFF ERROR stilt: cannot read signoff/stilt.toml")
    sys.exit(2)

failing = cells[:1] if mode == "fail" else []
items = {check: [{"name": cell, "status": "fail" if cell in failing else "pass"} for cell in cells]
         for check in ("drc", "lvs", "lef")}
if mode == "fail-elsewhere":
    items["drc"].append({"name": "lsdn_x2", "status": "error", "text": "lef of lsdn_x2: there is no file"})
if mode == "fail-pending":
    items["drc"].append({"name": "lsdn_x2", "status": "error", "pending": "library cell, not drawn yet"})
verdict, status = {"pass": ("PARTIAL", 0), "wrong-verdict": ("FAIL", 0)}.get(mode, ("FAIL", 1))

out.mkdir(parents=True, exist_ok=True)
(out / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {
    check: {"status": "pass", "items": found} for check, found in items.items()}}))
print(f"SIGNOFF {verdict} stilt")
sys.exit(status)
