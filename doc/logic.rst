Control logic
=============

.. note::
   The logic is not built yet. This page describes what it must do, so that its bench and
   its review cases are fixed before the RTL is written. Its items stand in
   ``signoff/pending``.

The logic is synthesisable SystemVerilog clocked by ``clk_logic`` (the reference divided by 4,
62.5 MHz), so it runs and raises ``band_fail`` even when the oscillator is dead. It joins the
transistor loop through ngspice's d_cosim with one input vector and one output vector.

Start-up and calibration
------------------------

From ``rst_n`` low the sequencer holds the bias off, the detector reset, div8 in reset, the
preset on (vcp = vmid), band 8 and pump code 8. It then:

1. Turns the bias and the oscillator on and releases div8's reset, so that fb runs while the
   band search counts it. It waits for the start-up time that the corner start-up bench
   measures, which must stay below the wait.
2. Searches the band, binary over 4 bits. For each trial band it waits 0.2 us, then counts fb
   over 64 ``clk_logic`` cycles (256 at exactly 4 GHz), and keeps the band whose count is
   nearest 256.
3. Picks the pump code from a generated table indexed by the band and the residual count
   (the last count minus 256).
4. Asserts div8's reset again for a few ``clk_logic`` cycles, then releases the preset,
   ``pfd_en`` and div8's reset together at one ``clk_logic`` edge.
5. Detects lock by adding (count - 256) over successive windows, which is the phase of fb in
   fb cycles. Lock is asserted when the sum stays within +-1 over two windows.

Loss of lock is a sum beyond +-2. It clears lock, sets a sticky status bit, clears the sum and
takes a new starting sample, and, unless the register bit forbids it, restarts the search at
step 2. While lock is low the sum is also cleared after every pair of windows that fails to
qualify, so the loop can lock again after a slip with auto-relock off.

The fb counter is a free-running 10-bit Gray counter in the fb domain, reset asynchronously
by ``rst_n`` and sampled through two flops, so a dead fb counts 0 and nothing waits on fb.
``band_fail`` is raised when the nearest band misses 256 by more than half a band's span, when
no fb edge arrives, or when the count barely moves between trial bands.

A watchdog clocked by fb clears lock and sets the sticky bit when ``clk_logic`` has not toggled
for about 32 fb cycles, because a lost reference also stops ``clk_logic``.

With manual band, manual pump code and start closed set in the control register, the sequencer
goes straight to step 4 at the next ``clk_logic`` edge. The transistor loop bench uses that
entry.

Bench cases
-----------

The self-checking bench closes its loops around the model. Its fb source stops while div8 is
in reset or the oscillator is off. Besides a normal lock it runs a calibration that can't
succeed, a dead oscillator, a free-running divider, a reset in mid-search, offsets of 20 MHz
and 1 MHz, a cycle slip with auto-relock off (lock must return after two good windows), and a
stopped reference (lock must clear).
