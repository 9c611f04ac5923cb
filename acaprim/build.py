"""Write every primitive's GDS, SPICE subcircuit and check list into build/"""

import importlib
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from acaprim import sizes  # noqa: E402
from acaprim.layout import base  # noqa: E402


def build(out, only=()):
    for module, table in sizes.PRIMITIVES.items():
        if not table:
            continue
        generator = getattr(importlib.import_module(f"acaprim.layout.{module}"), module)
        for name, parameters in table.items():
            if only and not name.startswith(tuple(only)):
                continue
            print(f"build: {name}", flush=True)
            layout = base.new_layout()
            cell, circuit = generator(layout, name, **parameters)
            base.write_cell(layout, cell, circuit, out)


if __name__ == "__main__":
    # klayout -zz -rd out=FOLDER -rd only=PREFIX,PREFIX -r acaprim/build.py
    given = globals()
    build(ROOT / (given.get("out") or "build"), [prefix for prefix in (given.get("only") or "").split(",") if prefix])
