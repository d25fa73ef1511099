# Tap 1 discharged too slowly when cell 1 turns off

Cause: T1 carries about 11 pF. With only a weak hold-off (0.1 uA), T1 discharged through its replica diode, whose subthreshold current falls as the node falls. In a transient with 0.8 us steps from 0.40 to 0.80 VDD, cell 1 still carried 33 uA (0.2 % of the tail) at the end of the 0.80 VDD step, against 0.2 uA at DC. Because tap 1 is 35 dB above tap 3, that residue would raise the minimum gain by about 2.5 dB.

Fix: cell 1 is held by a stack of two 0.42/0.15 um nfets gated by IB3, which sinks a few microamperes once IB3 is large. Cell 1 now carries 0.3 uA (tt) to 3 uA (ss_cold) at the end of that step. The cost is current taken from cell 1 near its 1 % point: at 0.65 VDD its ratio is 0.83 (tt) and 0.81 (ff_hot), and the gain at 0.64 to 0.66 VDD moves by up to 0.45 dB at tt.
