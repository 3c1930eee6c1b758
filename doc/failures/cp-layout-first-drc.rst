First pump layout broke three metal rules
=========================================

Block
  ``cp`` layout, wiring drawn by ``layout/cp.tcl``.

Symptom
  The kit's DRC deck reported 11 errors of M2.d (Metal2 area below 0.144 um2), 4 of M3.c1
  (Metal3 endcap over Via2) and 4 of TV1.d (TopMetal1 enclosure of TopVia1 below 0.42 um).

Cause
  The Metal2 pads where the vss trunks reach the guard ring were 0.3 x 0.4 um, and a track
  whose only stub sat under its own trunk was 0.3 um long. The grounded trunks beside ``vcp``
  ended exactly at the via on their last grounded track. The TopMetal1 tab of each capacitor
  ended 0.39 um past its TopVia1.

Fix
  The ring pads are 0.4 x 0.4 um, every track is at least 0.6 um long, the grounded trunks run
  0.9 um past the outer ``vcp`` tracks, and the TopMetal1 tabs end 1.0 um past the via centre.
  DRC was clean on the next run.

Run
  ``signoff run signoff/cp.toml --only drc,lvs`` on the first complete layout.
