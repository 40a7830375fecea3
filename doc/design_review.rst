Design review: cases from the second review of the plan
========================================================

The second review of the plan found three cases by reading the plan and the
specification. Each was checked with the shortest run that shows it, and each held
for the plan as written. Their tests, the runs that show them and where they stand
are in the project's review table (Review findings and the tests that carry them).

1. Supply step during a conversion
----------------------------------
The comparator compared the held top plate with a live vcm. vcm is set a PMOS Vsg
below VDDA and so follows VDDA, while the held top plate, whose capacitors go to VSS
and to diodes on VSS, does not. A 1 mV change of VDDA after TRACK therefore moved the
threshold by about 8 LSB, some 6 C.

Fix: the comparator's reference input is vcm sampled on a 20 pF VSS-referenced
capacitor, opened by smpt together with the top plate, with its kT/C in the noise
budget. The comparator bench steps VDDA by -10 mV in the hold (row comp_ref_step),
and the step bench steps VDDA by -10 mV during CONVERT in a whole conversion (rows
supply_step and supply_step_timing).

2. Fractional code hides decision errors
----------------------------------------
The trim bench formed the fractional code as D - residue/V_LSB. The final residue is
V_LSB (D - 1024 mu), so this returned 1024 mu for any D, a wrong one included, and a
comparator or search error never reached the trimmed figure.

Fix: the correction from the residue is limited to [0, 1) LSB, the range that a
correct floor code leaves; a larger decision error stays in the code that is trimmed
and judged. A pytest case feeds a code 2 LSB off and expects it to stay.

3. bias_ok drop after done
--------------------------
The logic cleared all state whenever en AND bias_ok was low, so a short bias_ok drop
after done (a supply step from 1.26 to 1.14 V, say) erased the code and done that the
port table promises to hold until en falls, and a second conversion ran under the same
enable.

Fix: once done is set, only en low clears the state, the code and done; before done, a
bias_ok drop still returns to IDLE. The logic bench covers both.
