# csa layout: Magic's own DRC on the first assembled core

The three device groups of the core were each clean in the kit's KLayout deck and matched in LVS, and so was
the first assembly. Magic's full DRC still found 726 errors in it (scratch run of the assembled script with
`drc style drc(full)`):

| Kind | Count | Where | Fix |
|---|---|---|---|
| metal enclosure of a via "in one direction" (V1.c, M2.c1, V2.c1, M3.c1, V3.c1, M4.c1, V4.c1, M5.c1) | 570 | via areas painted flush with their metal, in the capacitor group and in the top-level via stacks | vias 0.05 um smaller than their metal on two opposite sides, and every metal of a stack 0.1 um wider than its vias |
| LU.b, N+ active more than 20 um from a substrate tie | 11 | upper edge of the NMOS sink cascode | a tie row beside it, at the height of the input array's lower tie |
| V2.c1 | 4 | the PMOS reference's via stack | Metal2 pad under the stack |
| MIM.e, TopMetal1 within 0.6 um of a MIM | 137 | every TopMetal1 strap that leaves a top plate | none, see below |

The MIM.e marks are Magic's. The rule's same-net exclusion works when Magic writes the layout but not in its
DRC, so every TopMetal1 leaving a MIM top plate is marked, even on its own net. The kit's generator draws the
same thing: one `cap_cmim` with `nx 1 ny 2` gets 4 marks. The kit's KLayout deck, which the sign-off runs, has
no MIM.e error in the core. `layout/csa.tcl` counts the MIM.e marks apart, prints them, and fails the build on
any other Magic DRC error. The waiver stands in `signoff/pending` as `magic_drc_mim`.
