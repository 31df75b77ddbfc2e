# stands in for klayout -b -r DECK -rd input=... -rd report=...; the first argument picks what it does

import sys
import time

import klayout.rdb as rdb

mode = sys.argv[1]
switches = dict(part.split("=", 1) for part in sys.argv[2:] if "=" in part)
report = switches["report"]

if mode == "hang":
    time.sleep(60)
if mode == "garbled":
    with open(report, "w") as handle:
        handle.write('<?xml version="1.0"?>\n<report-database>\n <categories>\n  <category><name>Cnt.b')

values = {"kit-value": "0.18", "clean": "0.2", "unfinished": "0.2", "other-rule": "0.2"}
if mode in values:
    database = rdb.ReportDatabase("stand-in")
    database.top_cell_name = "checked"
    category = database.create_category("Cnt.a" if mode == "other-rule" else "Cnt.b")
    category.description = f"5.14. Cnt.b : Min. Cont space: {values[mode]} µm"
    database.save(report)

if mode != "unfinished":
    print("KLayout DRC run for tables 'cont' completed in 0.1 seconds")
