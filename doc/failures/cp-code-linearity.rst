Pump current code not linear
============================

Block
  ``cp``, pump current code ``icp[3:0]``.

Symptom
  At tt the first cut gave 0.56 times the code 8 current at code 0 and 1.38 times at
  code 15, against 0.5 and 1.44.

Cause
  The NMOS code legs sank their current from the node that biases the PMOS cascodes,
  below the resistor of the PMOS reference. The drop across that resistor grew with the
  code, so the legs' drain voltage fell by about 0.2 V from code 0 to code 15, and the
  legs' output conductance (about 15 % per 0.2 V at 0.5 um) bent the code.

Fix
  The resistors now carry fixed currents taken from ``ib``. The code legs are PMOS
  mirrors of the fixed PMOS reference and feed the cascoded down-side diode through
  NMOS switches, so their drains sit at a fixed voltage. Code 0 is now 0.51 and code 15
  1.42 times the code 8 current.

Run
  ``benches/cp_icp.sp`` at tt, vcp 0.4 to 0.8 V.
