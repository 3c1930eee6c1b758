Shared dump node collapses from the bench's start
=================================================

Block
  ``cp``, dump cascodes ending on a node held at vcp by a unity-gain buffer.

Symptom
  Tying both dump cascodes to one dump node, held at vcp by a complementary buffer with
  12.5 uA tails, removed the rail-dependent mirror drain offset and cut the supply to about
  570 uA. The pump bench then gave 6.5 ps at tt, vctrl 0.6 V, and 70 ps after the switches
  were resized, with ``rep`` swinging between 0.53 and 0.73 V during the measured cycle.

Cause
  The detector's operating point has one pump switch on. With one side in the output and
  the other dumping, 300 uA leaves the dump node, which falls to 10 mV, and the dumping
  mirror goes into triode. The buffer restores the node at its tail current only, the
  collapsed mirror kicks ``nd`` as it recovers, and the replica loop was still ringing in
  the cycle that the bench measures.

Fix
  The dump cascodes end on the rails. The mirror drains can then never collapse, and the
  bench's first cycles do not disturb the replica. The rails cost about 300 uA more
  supply current (872 uA at tt, code 8) and ten fewer MOS devices than the buffer.

Run
  Copy of ``benches/pump.sp`` at tt with the shared-dump variant, waveforms of
  ``xcp.dump`` and ``xcp.rep`` from the zero-offset run.
