# Pfet load carried 10 mA at ff_hot

The pfet load beside R_L is biased by copies of the four replicas, whose summed current (about 100 uA, one tail's worth) runs a pfet diode that the load mirrors 75 times. In the first version the copies were plain nfets with their drains on the pfet diode. At ff_hot the load carried 10.2 mA instead of 7.5 mA, OUT rose to 1.41 V, the load left saturation, and the gain from T0 to OUT at 770 MHz fell from about 8 to 6.0. The noise figure at ff_hot with VCTRL at VSS read 6.48 dB.

## Cause

The copies' drains sat at 0.88 V on the pfet diode, while the replicas' own drains sit near 0.3 V under their cascodes. At L = 0.15 um, drain-induced barrier lowering raised the copies' summed current to 169 uA.

## Fix

The copies' drains are joined under one cascode (M_PCC, 9.36/0.15 um on VCAS, the size of replica 0's cascode), so they see the replica drain voltage. The diode now carries 90 to 107 uA over the four corners, the load carries 6.5 to 7.9 mA, and OUT sits at 0.72 V (ss_cold) to 1.21 V (ff_hot) with VCTRL at VSS. The noise figure at ff_hot with VCTRL at VSS is 6.22 dB (F4_noise_vss_ff_hot, schematic netlists, C_IN 120 pF).
