# cictherm floor plan (estimate)

The front end is drawn; the other blocks are not, so their sizes below are estimates
from their device lists, and the wire loads between blocks in
`circuits/cictherm_ana.spice` come from this plan at 0.1 fF/um of Metal2 or Metal3 to
VSS (0.15 fF/um for the shielded top plate). They are removed block by block as each
block is drawn and extracted.

```
 +-------------------+---------------------------+
 | cictherm_fe       | cictherm_cdac             |
 | (drawn)           | B array 1024 x 3.32 um    |
 |                   | A array 1024 x 1.14 um    |
 +---------+---------+ drivers along the bottom   |
 | bias    | vcm     +-------------+-------------+
 |         |         | cictherm_comp (hold 20 pF, |
 +---------+---------+ preamp, latch)            |
 |        logic (cictherm_sar, stdcells)         |
 +-----------------------------------------------+
```

| block | size (um), estimate | basis |
|---|---|---|
| cictherm_fe | from its layout | drawn (doc/cictherm_fe_layout.png) |
| cictherm_cdac | 250 x 160 | 1024 A units at 2.5 um pitch, 1024 B units at 4.5 um pitch, switch and driver strip |
| cictherm_comp | 200 x 150 | ten 36.5 um hold units, two 33 um and two 18 um units, the 204 um input pair |
| cictherm_vcm | 100 x 80 | one 36.5 um and two 26 um units, 630 um of folded rppd |
| cictherm_bias | 80 x 60 | 1570 um of folded rppd, 25 unit MOS, one 14 um unit |

| net between blocks | run (um), estimate | load |
|---|---|---|
| vbp (bias to fe, vcm, comp tail) | 500 | 50 fF |
| vbn (bias to vcm, comp sinks) | 400 | 40 fF |
| vbh (fe to the A and B drivers) | 350 | 35 fF |
| vbl (fe to the B drivers) | 300 | 30 fF |
| vcm (buffer to top switch and hold switch) | 250 | 25 fF |
| top (array to the preamp gate), shielded | 150 | 23 fF |
| bias_ok, cmp (to the logic) | 200 each | 20 fF each |

The logic's outputs reach the drivers through the bridges of `circuits/cictherm.spice`,
ideal sources with 200 ps edges, so wire load on those nets would not be simulated; the
drivers' own input capacitance is in the DAC netlist.
