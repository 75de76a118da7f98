# Matched halves in the drawn first OTA

The first drawing of anosdm_ota1 matched only the input pair. Its supply and substrate reached the two halves unequally, so ripple that a matched layout would reject as common mode entered the summing nodes differentially.

## What we saw

Reading the Miller-era script and its extraction (`signoff extract signoff/ota1.toml anosdm_ota1`) showed:

- The pair's p+ ring was also the vss return of the bias mirror and, through the core ring, of the second stage and the CMFB diode, and the switch ring was joined to the core ring in metal.
- C_SH had its bottom plate on g9 and g10, and C_B's bottom plate was switched onto them in ph2.
- The CMFB injectors into a1 and a2 sat at opposite ends of their row, the loads were separate islands without dummies, and every bias trunk ran on one side of the pair.
- sump and sumn saw 6.41 and 7.14 fF to vss, and Ci1 and C_SH were single plates per side, mirrored but not common-centroid.
- Nothing in the flow would notice a finger order of AAAABBBB, since LVS merges fingers.

## Fix

The script was redrawn for the cascode-node schematic:

- Every NMOS band has a p+ ring of its own. The pair's ring carries no current and meets the mirror's ring by one met1 bridge on the pair's axis. The sinks, the second stage with the CMFB diode, and the switches return to the vss pin on their own met3.
- The pair, the PMOS loads and the CMFB injectors are rows of two-finger units in the order ABBAABBA or ABBABAAB, with a dummy at each end tied to the source. The sense halves of the CMFB sit at both ends of the injector row.
- Every bias trunk is doubled at mirrored positions about the pair's axis. The summing-node tracks swap sides at the centre, so each runs half its length next to the ring, and they leave the pair at mirrored points.
- Ci1 and C_SH are cross-coupled quads of unit cells (two per side) inside a ring of dummy plates on vss. The top plates of each quad join through the centre on met4 and met5, the bottom plates on met2 and met1 around the outside.
- C_SH, C_B and the CMFB capacitors have their top plates on the gate side in the schematic and the layout, and Cc its bottom plate on the output.
- `assert_centroid` stops the script if a matched group's nets differ in unit count or centroid. tests/test_layout_centroid.py runs it on the drawn orders and on reordered ones, which must stop it.

The extraction of the redrawn layout puts 7.42 and 7.72 fF from sump and sumn to vss. `signoff run signoff/ota1.toml` ended SIGNOFF PASS on it (DRC, LVS, extraction, the gain row at three corners and the crossed-drain fault).

## Asymmetry on the extracted layout

The rows int1_supply_vdd and int1_supply_vss judge the layout's asymmetry: the differential summing-node response of the held first integrator per volt of 30 kHz ripple, on the extracted OTA1 at typical without mismatch (`signoff sim signoff/anosdm.toml int1_supply --corner typical`).

| Layout | vdd (V/V) | vss (V/V) |
|---|---|---|
| Miller drawing, before the redraw (`signoff sim`, from the changes to the plan, "Compensation at the cascode nodes restored") | 7.2e-8 | 7.9e-8 |
| Cascode-node drawing, clean-clone CI run of commit de4b28c | 3.5e-8 | 3.1e-7 |

Both are more than three orders under the 4e-4 limit. The vss figure of the new drawing is four times that of the old one. We have not traced it. The extraction still shows unequal coupling in a few places, for example a1 and a2 to cd (0.33 and 1.02 fF). Over the CMFB row the straps of a1, a2 and cd are stacked at 0.8 um pitch in that order, so cd's strap runs beside a2's and one track away from a1's.
