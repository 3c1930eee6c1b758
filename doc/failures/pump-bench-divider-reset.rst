Pump bench: divider released before its ring was flushed
========================================================

:Block: pump bench (div8 making fb), seen at ff_cold
:Run: ``signoff sim signoff/towlok.toml pump --corner ff_cold``

Symptom
   At ff_cold fb rose at 12.2, 13.8, 14.8 and 16.2 ns instead of every 4 ns, and the static
   phase error read about 2500 ps.

Cause
   div8 is a four-flop Johnson ring whose reset holds only the first flop, so the ring is
   flushed after four clock edges in reset. The bench released the reset at 1.04 ns, after two
   edges, and the ring kept part of the state that the operating point had left in it. An
   illegal Johnson state then cycles with the wrong period, because the ring does not correct
   itself.

Fix
   The bench holds the reset for six clock cycles and releases it midway between two edges.
   In the loop bench and in the product the reset lasts far longer than four edges, so the
   ring is always flushed. Note that an illegal state caused by any other upset stays until the
   next reset; the logic's loss-of-lock restart asserts div8's reset, which clears it.
