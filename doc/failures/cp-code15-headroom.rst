Up mirror out of drain voltage at code 15
=========================================

Block
  ``cp``, up-side stack (``MPOUT``, ``MPSW``, ``MPOUTC``).

Symptom
  ``benches/cp_icp.sp`` at tt, code 15: the up current falls short of the down current by
  3.0 % at vcp 0.6 V and 10.1 % at 0.8 V with vdd at 1.14 V, and by 4.7 % at 0.8 V with
  vdd at 1.2 V. Codes 0 and 8 stay within 0.26 % over 0.4 to 0.8 V and 1.14 to 1.26 V.

Cause
  The up cascode gate ``pcas`` is set by a fixed 9.4 uA in ``RP`` and does not follow the
  code. At about 430 uA the cascode needs more gate drive, and with the 8 um up switches
  below it, ``upm`` rises to 1.115 V at vdd 1.14 V. ``MPOUT`` keeps 25 mV, the amplifier
  pulls ``vpg`` to 0.12 V, and ``rep`` is no longer held at vcp.

Fix
  Open. Wider up switches (less drop at high code) or a larger ``RP`` (with ``MPC``
  retrimmed) should give the mirror back about 60 mV. The pump bench at code 8 is not
  affected.

Run
  ``benches/cp_icp.sp`` at tt, operating point at code 15, vdd 1.14 V, vcp 0.8 V.
