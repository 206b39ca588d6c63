# Row template

blade cells sit on their own row, 5.04 um tall, which is twelve Metal1 tracks of 0.42 um and three tracks more than the kit's 3.78 um row. Domino gates need far more NMOS width (pull-down network and foot) than PMOS width, and the split keeper needs a column of its own, so the extra height goes to the NMOS band. Kit cells can't share a row with blade cells.

All values are in um. Rule names are those of the SG13G2 Layout Rules.

## Row and site

| Item | Value |
|---|---|
| Row height | 5.04 (12 Metal1 tracks) |
| Site | BladeSite, 0.48 by 5.04, CLASS CORE, SYMMETRY Y, in lef/blade_site.lef |
| Cell width | a whole number of sites |
| Rows | every other row flipped (MX), so that facing VDD rails and their NWells merge |

## Rails and tracks

| Item | Value |
|---|---|
| VSS rail | Metal1, 0.44 wide, centred on the bottom edge (y -0.22 to 0.22), the whole cell width |
| VDD rail | Metal1, 0.44 wide, centred on the top edge (y 4.82 to 5.26), the whole cell width |
| Metal1 tracks | horizontal, y = 0.42 k |
| Metal2 tracks | vertical, x = 0.24 + 0.48 k (site centres) |
| Free Metal1 band | y 0.40 to 4.64 between the rails (M1.b); a wire that runs beside a rail for more than 1 um keeps 0.22 from it (M1.e) |

Pins are on Metal1. Each signal pin is a vertical strip at least 0.21 wide that holds a Metal2 track and spans at least two Metal1 tracks, so that a router meets it at two track crossings with a Via1 that Metal1 encloses by 0.01 at its sides and 0.05 at its ends (V1.c, V1.c1). A pytest case holds every committed LEF to that.

Every signal pin carries antenna data in the form of the kit's cell LEF. An input lists ANTENNAMODEL OXIDE1 and its ANTENNAGATEAREA on Metal1, the W x L sum of the schematic's gates on its net. An output lists its ANTENNADIFFAREA on Metal1, the Activ of the sources and drains on its net outside the gates, which is read from the drawn GDS because the nodes of a strip differ in length. Y of a domino cell also drives MKN and MKP1 inside the cell, so it lists their gate area as well, as the kit's sg13g2_sighold does for its SH pin. The supply pins carry none, although VSS drives the gate of MKP2. signoff does not check antenna data, and pytest holds the figures of INV_X1 to a hand sum of its gate and drain areas.

## Wells and implant

| Layer | Bottom edge | Top edge | Reason |
|---|---|---|---|
| NWell | 2.94 | 5.43 | 0.31 below the lowest PMOS gate (NW.c) and above the highest NMOS Activ (NW.d); 0.39 above the cell, so that it holds the NWell tie under the VDD rail by 0.24 (NW.e) and merges with the flipped row's NWell |
| pSD | 2.94 | 4.84 | the same lower edge as NWell, 0.30 around every PMOS gate (pSD.i) and from every NMOS gate (pSD.j); the upper edge keeps 0.05 from the NWell tie's Activ and 0.12 from its contact (pSD.d1, Cnt.g1) |

Both layers run across the whole width of every cell but TAP, which draws NWell only. The edges are the same in every cell, so that abutted cells give one well and one implant band.

Device bands that follow from these edges:

| Band | Gates between y | Limit |
|---|---|---|
| NMOS | 0.48 and 2.64 | pSD.j from a TAP's substrate-tie pSD, which reaches y 0.18; NW.d and pSD.j below NWell |
| PMOS | 3.25 and 4.54 | NW.c above the NWell edge; pSD.i below the pSD edge |

## Side edges

Shapes keep these distances from a cell's left and right edges, half of the spacing to a mirrored neighbour:

| Layer | Distance | Reason |
|---|---|---|
| P+ Activ | 0.18 | pSD.c, because a TAP beside the cell has no pSD band |
| N+ Activ | 0.105 | Act.b; pSD.c binds P+ Activ only |
| GatPoly | 0.09 | Gat.b |
| Metal1, but for the rails | 0.10 | M1.b |

A TAP's ties reach 0.15 past the rail centres into the cells of the next row, so poly keeps 0.22 from a cell's bottom and top edges (Gat.d), and a poly contact 0.29 (Cnt.e).

## Taps

Cells are tapless. TAP is two sites wide, has CLASS CORE WELLTAP and SYMMETRY X Y, and holds:

- an NWell tie, N+ Activ 0.48 by 0.30 centred on the VDD rail with one contact, 0.24 inside the NWell on every side (NW.e), so that it is legal at the end of a row;
- a substrate tie, P+ Activ 0.48 by 0.30 centred on the VSS rail with one contact, in pSD 0.36 tall across the cell.

The block flow places TAP at both ends of every row and in a checkerboard with `tapcell -tapcell_master TAP -endcap_master TAP -distance 18`, so that no device lies more than 20 um from a tie of its well (LU.a, LU.b).
