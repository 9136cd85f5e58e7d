# ----------------------------------------------------------------------------
# extblock.py  add EXTBlock over the rppd resistors Magic wrote
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

PSD       = (14, 0)
SAL_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    sal_block = layout.find_layer(*SAL_BLOCK)
    ext_block = layout.layer(*EXT_BLOCK)

    # Magic names a resistor cell after its device. The kit's own cell draws EXTBlock over the
    # same area as the resistor's pSD and salicide block, and so does this step.
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        sys.exit(f"extblock.py: no rppd cell in {path}")
    for cell in resistors:
        region = db.Region()
        for layer in (psd, sal_block):
            if layer is not None:
                region += db.Region(cell.shapes(layer))
        if region.is_empty():
            sys.exit(f"extblock.py: {cell.name} has no pSD or salicide block")
        cell.shapes(ext_block).insert(region.merged())

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
