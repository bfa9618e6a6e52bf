# csa layout: rhigh lost its implant after Magic's DRC

The layout script first ran Magic's full DRC and then wrote the GDS. That GDS had no pSD in the rhigh cell,
so `layout/fix_gds.py` found nothing to copy into nSD (7/0) and EXTBlock (111/0), and LVS reported the feedback
resistors as no device ("rhigh: 0 in the layout"). The same drawing written before the DRC had the pSD box.
Switching to the full DRC style changes the CIF style that `gds write` uses.

The script now writes the GDS first and runs the DRC afterwards, and deletes the GDS when the DRC fails.
`layout/fix_gds.py` stops the build when it finds no resistor cell at all.
