# One device of the kit's PCell library SG13_dev, written flat into its own GDS.
# Run by KLayout in batch mode, one device a run (the kit's PCells are made one at
# a time):
#   klayout -zz -r layout/pcell.py -rd cell=nmosHV -rd params="w=4u;l=8u;ng=1"
#           -rd name=nmos_4x8 -rd out=build/pcells/nmos_4x8.gds
# with KLAYOUT_PATH at the kit's libs.tech/klayout. Parameters are strings, as the
# library takes them.
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
values = dict(kv.split("=", 1) for kv in params.split(";") if kv)  # noqa: F821
device = ly.create_cell(cell, "SG13_dev", values)  # noqa: F821
if device is None:
    raise SystemExit(f"SG13_dev has no PCell {cell}")  # noqa: F821
top = ly.create_cell(name)  # noqa: F821
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(out)  # noqa: F821
