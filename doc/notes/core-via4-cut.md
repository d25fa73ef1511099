# Supply straps of the core did not connect

Cause: the first core script drew each via4 as an area of 0.8 um by 0.8 um, the size of the cut. Magic writes a via4 cut only where the drawn area holds the cut and its border (about 1.18 um), so core.gds held no via4 at the top level. DRC passed, since there was nothing to check, and LVS read the ladder's VSS and the steering's VDD as nets apart from the core's ports.

Fix: layout/core.tcl draws each via4 as a 1.2 um area inside 1.6 um of metal4 and 2 um of metal5. The core passes LVS.
