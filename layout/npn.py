# ------------------------------------------------------------------------------
# npn.py    npn13G2 cells flattened from the kit PCell
# ------------------------------------------------------------------------------
import os
import sys

import pya

SIZES = (1, 4, 5, 10)

out_dir = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout")

# ------------------------------------------------------------------------------
# PCell library
# ------------------------------------------------------------------------------
# The library is imported here when KLAYOUT_PATH has not loaded it already.
# Bytecode stays off so that nothing is written into the PDK tree.
if pya.Library.library_by_name("SG13_dev") is None:
    sys.dont_write_bytecode = True
    python_dir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.append(python_dir)
    sys.path.append(os.path.join(python_dir, "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401

if pya.Library.library_by_name("SG13_dev") is None:
    sys.exit("npn.py: PCell library SG13_dev not found")

# ------------------------------------------------------------------------------
# One flat cell and one GDS for each Nx
# ------------------------------------------------------------------------------
os.makedirs(out_dir, exist_ok=True)

for nx in SIZES:
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if pcell is None:
        sys.exit(f"npn.py: npn13G2 Nx={nx} was not generated")

    name = f"npn13G2_nx{nx}"
    cell = layout.create_cell(name)
    cell.copy_tree(pcell)
    cell.flatten(True)
    pcell.delete()
    layout.cleanup()

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell_index())
    path = os.path.join(out_dir, f"{name}.gds")
    layout.write(path, options)
    print(f"npn.py: {path}  {cell.dbbox()}")
