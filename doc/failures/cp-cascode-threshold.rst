NMOS cascodes starved the output mirror
=======================================

Block
  ``cp``, down-side cascode mirror.

Symptom
  The down source ``MNOUT`` ran with 0.04 to 0.08 V across it, in triode, although the
  cascode bias resistor was sized for 0.15 V.

Cause
  The cascodes were drawn at 0.13 um. At that length ``sg13_lv_nmos`` needs about 0.1 V
  more gate voltage for the same current than at 0.26 um, so the cascode sources sat
  lower than the diode they copy.

Fix
  Every NMOS cascode is drawn at 0.26 um, like the mirror under it, and the reference
  cascode ``MNIBC`` has the current density of the output cascode. ``MNOUT`` now has
  about 0.1 to 0.15 V across it. The PMOS cascodes stay at 0.13 um, where the threshold
  is lower.

Run
  Operating point of ``benches/cp_icp.sp`` at tt, code 8, vcp 0.6 V.
