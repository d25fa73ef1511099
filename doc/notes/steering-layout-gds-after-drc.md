# Resistors extracted as res_generic_po

Two trial layouts of res_high_po units extracted them as sky130_fd_pr__res_generic_po, so LVS found no res_high_po in the layout. In the first trial, with separately placed units at a pitch of 6.8 um, KLayout also reported rpm.1a slivers between the units. The second trial drew the units with the generator's own array at its pitch of 6.21 um, and its GDS carried no RPM layer (86/20) at all. Both trial scripts had run `drc check` in style drc(full) before `gds write`. Loading that DRC style also loads the CIF output style that goes with it, and the GDS is then written in that style. Without a proper RPM layer the resistor poly reads back as plain poly.

`layout/steering.tcl` now draws every resistor row with the generator's array and never runs DRC. DRC, extraction and LVS run on the written GDS in `signoff run signoff/steering.toml`. A Magic DRC while drawing belongs in a separate session that reads the GDS.
