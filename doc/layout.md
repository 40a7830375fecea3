# cictherm front-end layout

`layout/cictherm_fe.py` draws the front end with klayout.db and the kit's PCells; `make
layout` writes `build/layout/cictherm_fe.gds` (never committed) and the picture
`doc/cictherm_fe_layout.png`. The cell is 199 x 160 um (31816 um^2 by the sign-off's LVS
in the CI run of commit cefac7b).

| part | arrangement |
|---|---|
| PMOS sources | nine 4u/4u units in a 3x3 common centroid, the 1x unit in the centre, inside a ring of 16 dummies, in one NWell with its tie ring to VDDA |
| npn13G2 | 10 + 10 Nx = 1 instances from the kit's `sg13g2_pr` cells, interleaved L H L H L / H L H L H / H L H L H / L H L H L, all R0, each in its own abutted substrate ring at one pitch, equal Metal3 lines in every column; no dummy npn, whose zero current would risk the kit's self-heating stall |
| VBH decoupling | 15 cap_cmim units of 36.5 um (30 pF), 5 x 3, bottom plates on one VSS plane |
| ports | VDDA, VSS, vbp, vbh, vbl, each labelled on metal in the top cell |

The sign-off (`signoff run signoff/cictherm_fe.toml`) runs the kit's DRC decks, main and
maximal, with the latch-up rule LU.b (every N+ area outside a well within 20 um of a
substrate tie) and the wide-metal spacing rules, then LVS and a capacitance-only
extraction that every whole-circuit bench simulates. The project writes no script of its
own for those two rules: the sign-off's DRC runs them from the kit's deck, and a copy
would be a second check of what the sign-off already checks. DRC was clean and LVS
matched in the CI run of cefac7b; the planted layout fault (the vbh label on vbl) was
caught by LVS.
