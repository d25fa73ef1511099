# Revised gain cells: 145 errors in Magic's full rules, then 20

The first drawing of the revised block (cell 0 at 1404 um, pfet load, MIMs, power-on path) gave 145 errors in Magic's full rules. The 20 partial overlaps remained after the first fixes.

| Errors | Rule | Cause |
|---|---|---|
| 58 | capm.11, MIM to unrelated metal3 under 1.34 um | the XC_PB bottom plates stood 0.6 um apart, and the VDD strap butted onto them |
| 30 | via2.4a, metal2 around via2 | via2 sat on the metal2 of a bare via1 at R_POR's VDD head and M_PRE0's drain |
| 20 | met2.2 | a gate strap came 0.07 um from the ring-side via1 of the next leg, where the legs have different fingers |
| 20 | a layer may not overlap in part between subcells | where a leg of 4.68 um fingers meets one of 4 um fingers, the shared guard-ring side carried contacts of two lengths in two cells |
| 17 | via4 may not overlap the MIM top contact (two rule names) | the top plates took their via4 directly over the capacitor |

Fix: the XC_PB MIMs stand 1.2 um apart, so that each capacitor is 1.34 um from the next bottom plate, and the VDD strap runs 1.4 um beyond the capacitors. Each bottom plate reaches VDD through its own via3 strip and a metal4 extension, and each top plate reaches PB through a metal4 tongue that leaves the capacitor towards the OUT strap and takes its via4 beyond it. C_POR stands 1.4 um above the VSS strap with its strip run down to it. Every via2 has its own metal2 pad, gate straps keep 0.3 um inside the ring sides, and legs of two different fingers stand 0.5 um apart, each with its own ring side. Magic's full rules and the kit's KLayout deck then report no error (`signoff run signoff/gain_cells.toml`, drc).
