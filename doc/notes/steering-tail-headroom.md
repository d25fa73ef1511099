# Tail headroom of the first pair at ss_cold

The head pairs are nfet_01v8_lvt 1600/0.5 at 100 uA, whose gate-source voltage at ss_cold is about 0.54 V. With VR1a at 0.424 VDD (0.69 V at 1.62 V) the tail node sits at 0.17 V at VCTRL_MIN and 0.14 V with VCTRL at VSS. A tail copied from VBN (nfet_01v8 20/1, the reference diode's size) then delivered about 90 % of ITAIL at ss_cold.

Fix: the tail is nfet_01v8 80/1 with its gate on a local diode (MRT, 20/1) that carries a quarter of the tail, fed from VBN through a pfet_01v8 mirror, so the tail device runs at a quarter of the reference's overdrive. IB0/ITAIL with VCTRL at VSS now reads 1.01 at ss_cold against 1.09 at tt (the 0.09 above 1 is the head boost), so about 7 % of the tail is still lost at ss_cold with VCTRL at VSS. At VCTRL_MIN, where the noise figure is judged, IB0/ITAIL reads 0.99 at ss_cold, and ss_cold has the most gain and the lowest noise figure, so the loss is accepted.
