* The cells of bench trim
* termination
.subckt termination RFIN VSS
.ends termination
* ladder
.subckt ladder IN T0 T1 T2 T3 VSS
.ends ladder
* gain_cells
.subckt gain_cells T0 T1 T2 T3 IB0 IB1 IB2 IB3 VCAS OUT VDD VSS
.ends gain_cells
* steering
.subckt steering VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN IB0 IB1 IB2 IB3 VDD VSS
.ends steering
* cascode_bias
.subckt cascode_bias VBN VCAS VDD VSS
.ends cascode_bias
* buffer
.subckt buffer IN OUTP OUTN VBN VDD VSS
.ends buffer
