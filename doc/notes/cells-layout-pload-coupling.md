# OUT coupled 172 fF to PS and 72 fF to PB in the pfet load

The first extraction of the revised block (`signoff extract signoff/gain_cells.toml gain_cells`) gave 172 fF between OUT and PS and 72 fF between OUT and PB, next to the 603 fF that OUT already has to the cells' middle nodes.

Cause: every column of the pfet load carried via1, metal2 and via2 over its whole length, so each drain column (OUT) ran beside a source column (PS) in three layers 0.4 um apart, 150 times. The metal5 PB bus ran along the OUT strap for 480 um, 0.3 um beside it.

Fix: the load's drains take their vias on the south half of the column and its sources on the north half, so OUT and PS meet side by side only in the device's own metal1. The PB bus runs over the MIMs, and only the short tongues of the top plates approach the OUT strap. The same extraction then gave 82 fF from OUT to PS and 37 fF from OUT to PB. What remains lies mostly inside the device, between its columns and between its gates and drains, as for the cascodes (171 fF from OUT to VCAS).
