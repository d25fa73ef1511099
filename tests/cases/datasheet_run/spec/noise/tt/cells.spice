* The cells of bench noise
* core, extracted by the project
* core
.subckt core RFIN VCTRL TRIM2 TRIM1 TRIM0 ITAIL VBN VCAS OUT VDD VSS
.ends core
* termination
.subckt termination RFIN VSS
.ends termination
* cascode_bias
.subckt cascode_bias VBN VCAS VDD VSS
.ends cascode_bias
* buffer
.subckt buffer IN OUTP OUTN VBN VDD VSS
.ends buffer
