* cictherm_ana: the analog part of cictherm, every block as transistors.
* Hand-written. The leaf blocks are separate files (one block a file) and are supplied
* to each bench by the sign-off command; this file only joins them.
*   VDDA, VSS  analog supply; its current is the rows' analog current
*   en         asynchronous enable (VDDA level): starts the bias without a clock
*   smpt smp act b9..b0 prst strb  from the logic through 200 ps bridges (VDDA level)
*   cmp bias_ok                    to the logic
.subckt cictherm_ana VDDA VSS en smpt smp act b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb
+ cmp bias_ok
* PTAT beta-multiplier with start-up; vbp/vbn feed every current source (R6)
Xbias VDDA VSS en vbp vbn bias_ok cictherm_bias
* npn13G2 pair (Nx = 10) at I and 8I: vbh = Vbe(8I), vbl = Vbe(I)
Xfe VDDA VSS vbp vbh vbl cictherm_fe
* vcm = VDDA - Vsg - 0.15 V, follower that sinks the B array's charge in TRACK (R2)
Xvcm VDDA VSS en vbp vbn vcm cictherm_vcm
* A (Vbe) and B (alpha dVbe) arrays on one top plate, switches and their drivers
Xdac VDDA VSS smpt smp act b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vbh vbl vcm top cictherm_cdac
* held-vcm reference, preamp and StrongARM latch
Xcmp VDDA VSS en vbp vbn smpt top vcm prst strb cmp cictherm_comp
.ends cictherm_ana
