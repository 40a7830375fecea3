# cictherm front-end layout

`layout/cictherm_fe.py` draws the front end with klayout.db and the kit's PCells; `make
layout` writes `build/layout/cictherm_fe.gds` (never committed) and the picture
`doc/cictherm_fe_layout.png`. The cell is 199 x 160 um (31816 um^2 by the sign-off's LVS);
the precision mode's switches fit in the free space beside the npn array and left the
outline unchanged.

| part | arrangement |
|---|---|
| PMOS sources | nine 4u/4u units in a 3x3 common centroid, unit 0 (single mode's I side) in the centre, inside a ring of 16 dummies, in one NWell with its tie ring to VDDA; each unit's drain on its own Metal2 track, lifted to Metal4 at the array's edge |
| switch band | between the sources and the npn array: nine lanes, one per unit, then the swp lane and the four output gates; a VSS tie along its bottom continues the source array's substrate ring, a VDDA tie runs through its NWell |
| a lane | five columns of thick-oxide gates (the unit's inverter and the two cross-coupled NOR2s), each one poly line from the NMOS up to the PMOS, their wires on six Metal2 tracks between the rows; above them the unit's two drain switches (4u = 2 x 2u PMOS, gate heads below, the drain bar from Metal4 between them), and on top the np and nq buses on Metal2 |
| swp lane | the same columns: swp's inverter, the two NOR2s and four inverters of the output gates' break-before-make drive; ta, tab, tb, tbb run on its tracks to the gates' heads |
| output gates | PL, QL (to vbl), QH, PH (to vbh), each an NMOS of 2 x 5 um beside a PMOS of 4 or 5 x 5 um in its own NWell; group strips to a bar below, output strips to a bar above; groups rise on Metal3 to np and nq, outputs join in pairs on Metal2 |
| npn13G2 | 10 + 10 Nx = 1 instances from the kit's `sg13g2_pr` cells, groups P and Q interleaved P Q P Q P / Q P Q P Q / Q P Q P Q / P Q P Q P, all R0, each in its own abutted substrate ring at one pitch, equal Metal3 lines in every column to a Metal4 bus per group (P above, Q below); no dummy npn, whose zero current would risk the kit's self-heating stall |
| VBH decoupling | 15 cap_cmim units of 36.5 um (30 pF), 5 x 3, bottom plates on one VSS plane; vbh rises on Metal4 from the output gates to a TopMetal1 strap |
| ports | VDDA, VSS, vbp, vbh, vbl, pg0 to pg8 and swp, each labelled on metal in the top cell |

The sign-off (`signoff run signoff/cictherm_fe.toml`) runs the kit's DRC decks, main and
maximal, with the latch-up rule LU.b (every N+ area outside a well within 20 um of a
substrate tie) and the wide-metal spacing rules, then LVS and a capacitance-only
extraction that every whole-circuit bench simulates. The project writes no script of its
own for those two rules: the sign-off's DRC runs them from the kit's deck, and a copy
would be a second check of what the sign-off already checks. DRC is clean and LVS matches
device for device (194 devices, the thick-oxide gates included); the planted layout fault
(the vbh label on the vbl bus) is caught by LVS.
