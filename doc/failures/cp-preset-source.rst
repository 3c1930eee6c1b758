Preset too slow from the vmid divider
=====================================

Block
  ``cp``, preset gate (``MNTG``, ``MPTG``), and the ``vmid`` divider of ``bias``.

Symptom
  With preset asserted from a discharged filter, ``benches/blocks/cp_preset.sp`` on the
  committed pump took 2.78 us at tt and 2.77 us at ss_hot for vctrl to stay within 10 mV
  of its value at 3 us, and vctrl was still 11 mV (tt) and 15 mV (ss_hot) below vmid at
  3 us. The band search takes its first count about 0.9 us after the start, so it could
  count at a vctrl 0.2 V low and keep a wrong band.

Cause
  The gate tied vcp straight to ``vmid``, whose source is the 20.6 kOhm divider of the bias
  cell. C1 (79 pF) charged through that resistance and R1 with a time constant of about
  2 us. The idle pump also draws a few uA from vcp while its floating cascode sources charge
  up, and the divider turned that into tens of mV.

Fix
  The gate is now driven by a two-stage amplifier in the pump that holds vcp at vmid. Its
  first stage is an NMOS pair (4/1 um, two fingers) with 1 um PMOS loads and a 50 uA tail,
  and its second a PMOS common-source stage (4/0.26 um, eight fingers) against a 100 uA
  sink, compensated by 1 pF from the first stage's output to the buffer output. The
  amplifier senses vcp itself, so the gate's resistance is inside the loop. The tail and
  the sink are mirrored from ``nb`` through a gate line (``nbp``) that is passed only while
  preset is high and pulled to vss otherwise, and the output stage is held off unless
  ``nbp`` carries bias (``MNBK``, ``MPBK`` and an inverter), so the buffer draws nothing
  with preset low and cannot pull vcp up before the bias runs. The first version held the
  output stage off with preset alone. In the cold-start run its unbiased first stage let the
  output stage pull vctrl to 0.5 V before en rose, which the buffer's 100 uA sink would then
  have had to undo.

  ``cp_preset.sp`` with the buffer:

  ========  =============  ==============  ================
  corner    settling (ns)  offset (mV)     buffer current
  ========  =============  ==============  ================
  tt        217            +9.9            184 uA
  ss_hot    234            +17.6           172 uA
  ff_cold   216            +7.3            197 uA
  ========  =============  ==============  ================

  The offset comes from the second stage's current ratio and stays below one count of the
  band search (about 43 mV of vctrl). The current that the idle pump drives into vcp with
  preset low is unchanged (below 0.1 nA at tt and ff_cold, 21 nA at ss_hot and 0.4 V), and
  the pump bench with nominal devices still reads at most 1.14 ps (tt), 2.03 ps (ss_hot) and
  2.35 ps (ff_cold).

Run
  ``benches/blocks/run CORNER benches/blocks/cp_preset.sp`` on the committed and the new
  pump at tt, ss_hot and ff_cold, and ``signoff sim signoff/towlok.toml pump --corner X
  --samples 0 -j 1``.
