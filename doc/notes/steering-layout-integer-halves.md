# Gate bars of the 5 um fingers drawn off their pads

Magic DRC reported 48 metal1 spacing errors at MREF. The gate bar and stub had been drawn 0.5 um below the gate contact pads, leaving a 5 nm gap beside each pad. The drawing script placed the bars at half the finger width above the diffusion centre, and Tcl divides integers as integers, so a width written as 5 gave a half of 2.

Every half in `layout/steering.tcl` is now divided by 2.0. The 10 um fingers had come out right only because 10 is even.
