* noon_ladder: the whole LNA, leaf cells from xschem plus the input coil
.include core.spice

* with the drawn core, extracted once it is drawn
.subckt noon_ladder RFIN OUTP OUTN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VDD VSS
.include lna_blocks.spice
xcore RFIN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN VCAS OUT VDD VSS core
.ends

* with the core's schematic, for the benches that the specification judges on transistors
.subckt noon_ladder_schematic RFIN OUTP OUTN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VDD VSS
.include lna_blocks.spice
xcore RFIN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN VCAS OUT VDD VSS core_schematic
.ends

.param coil_nh = 16
