# MIM ties and the bottom-plate contact strip

The first full steering layout failed KLayout DRC with via3.1_b (via3 longer than 0.2 um) and via3.2 at the MIM column. The VSS ties of the trim tree and the attenuator tap had their via stacks placed on the MIMs' bottom-plate contact strip, where the generator already draws via3, and the two merged into cuts of irregular size. The same run failed Magic's capm.11 on the VBN line, a metal3 vertical 1.7 um west of the CB top plate, against 1.34 um from the capacitor to unrelated metal3.

The ties now land 1.25 um east of the strip, clear of the bottom plate's metal3, and reach the metal4 chain by a short metal4 jog. The VBN line runs 2.5 um west of the CB top plate.
