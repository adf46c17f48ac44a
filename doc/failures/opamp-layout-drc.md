# First DRC of the drawn op-amp core

## Symptom

The first GDS from layout/kc_opamp.py matched its schematic in LVS, but the kit's KLayout deck found 18 kinds of error. Most were 1,700 off-grid shapes. The rest were NW.e1 at every n-well tie ring (16 places), pSD.b between the input pair's islands, M2.b beside the drain tracks, V1.c1 at the ends of the gate straps, and, once the core was redrawn at other sizes, M2.d on a drain track with a single tap, M3.b between two risers on d1 and TM1.a at the top-plate landing of a small Cc.

## Cause

- Centres of groups and fingers were halved in integer nanometres, which leaves odd coordinates off the 5 nm grid.
- The ntap1 PCell draws its n-well 0.24 um beyond the tie, but inside ThickGateOx NW.e1 asks for 0.62 um, and the core's own n-well was only 0.3 um wider than the ring.
- The pair's dummies sit on islands of their own, and the islands' pSD, each 0.18 um beyond its Activ, left a 0.24 um gap against the 0.31 um rule.
- A 0.4 um Metal2 pad under every via on a track stood 50 nm from the pad of the next via on the same track.
- A gate strap ended 130 nm beyond the via centre, 35 nm past the via edge, where Via1 needs 50 nm of endcap.
- A track that serves one strip and a riser at the same x is a 0.3 um square, under the 0.144 um2 minimum area.
- With a short mirror (l = 0.5 um) the mirror's gate riser came within 0.13 um of the d1 riser between the rows.
- With one Rz segment the top-plate landing sat under the edge of Cc's TopMetal1 plate and only touched it.

## Fix

Every centre is rounded down to the grid, and the n-well is drawn 0.7 um beyond each tie ring. Each PMOS row gets one pSD box over all its islands. Vias on tracks and risers take no pads, since a 0.3 um wire already encloses a 0.19 um via. Gate straps run 150 nm beyond their last via, and a short track grows to 0.6 um. The d1 and d2 risers sit 0.3 um from the pair's axis, at least one finger pitch inside the mirror's gate riser. A narrow Rz is moved right until cz lands wholly under the top plate. The core and six resized netlists (ng from 1 to 30, fingers from 0.28 to 6.19 um, Cc from 3 to 30 um) now pass DRC and LVS through `signoff run signoff/kc_opamp.toml --only drc,lvs`.
