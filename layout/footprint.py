# The slice's footprint as written to GDS: klayout -b -r layout/footprint.py -rd gds=FILE
import os
import sys

import klayout.db as db


def fail(message):
    sys.stderr.write(f"layout: {message}\n")
    sys.exit(1)


path = globals().get("gds", "")
if not path:
    fail("footprint.py needs -rd gds=FILE")
if not os.path.isfile(path):
    fail(f"no GDS file {path}")

layout = db.Layout()
try:
    layout.read(path)
except Exception as error:
    fail(f"{path} is no readable GDS: {str(error).splitlines()[0]}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{path} holds {len(tops)} top cells, not one")
box = tops[0].dbbox()
if box.empty():
    fail(f"{path}: {tops[0].name} is empty")

# Implants that Magic grows only on writing reach past the painted box where a diffusion lies at the edge.
print(f"layout: {tops[0].name} {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
