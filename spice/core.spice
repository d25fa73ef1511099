* core: the drawn part of noon_ladder, attenuator, gain cells and steering
.subckt core RFIN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN VCAS OUT VDD VSS
xladder RFIN T0 T1 T2 T3 VSS ladder
xcells T0 T1 T2 T3 IB0 IB1 IB2 IB3 VCAS OUT VDD VSS gain_cells
xsteering VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN IB0 IB1 IB2 IB3 VDD VSS steering
.ends

* the same core from its leaf schematics under another name, so that it is never
* replaced by the extracted core
.subckt core_schematic RFIN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN VCAS OUT VDD VSS
xladder RFIN T0 T1 T2 T3 VSS ladder
xcells T0 T1 T2 T3 IB0 IB1 IB2 IB3 VCAS OUT VDD VSS gain_cells
xsteering VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN IB0 IB1 IB2 IB3 VDD VSS steering
.ends
