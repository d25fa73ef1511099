# Dummy fingers kept as devices by LVS

A first trial row of the pair layout (two 40 um devices as ABBA in one diffusion, a dummy finger at each end) failed LVS with three nfet_01v8_lvt groups in the layout against two in the schematic. The dummies had their gates on VSS and both diffusions on the tail, so each one was an off transistor from the tail to itself with its gate on another net, and the sign-off kept it as a device. With the gate also on the tail, the same row matched and the dummies were dropped.

Every dummy finger of the steering now has its gate tied by metal1 to the outer diffusion beside it, which is the source net of its row. That is the tail of the pair (tail1, tail1b, tail2, tail3, tailb), VDD in the pfet mirrors and in MPD/MPT, and VSS in the reference rows. Vgs is zero, so the dummy stays off.
