# Registers the STILT PCell library in KLayout: klayout -rm klayout/stilt_library.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from stilt.pcells.library import register  # noqa: E402

register()
