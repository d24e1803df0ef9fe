Two devices merged into one Magic cell
======================================

The first full draw of cdc_int1 failed the kit's DRC deck inside the array logic and op-amp 1
(Cnt.j, CntB, Gat.f and others), although both blocks were clean on their own.

Cause
-----

Magic's gencell names each generated cell after a 30-bit hash of its parameters. A minimum
NMOS of the array logic and a 0.5 um device of op-amp 1 got the same name, so the second device
was drawn into the first one's cell and both places showed the two devices on top of each
other.

Fix
---

The script calls the kit's generator procedures itself and names each cell from its model,
width, length, finger count and the side of its gate contacts (for example
sg13_lv_nmos_w5_l0p5_nf8_topc0), so two different devices can never share a cell.
