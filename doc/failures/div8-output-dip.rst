div8: held-high output flop node dipped at each clock edge
==========================================================

In the Johnson counter the output flop node ``q2`` stays high across three ``in`` edges. At each
of them the clocked output stack started to discharge ``q2`` before the flop's own precharged node
had fallen, and ``q2`` dipped to 0.50 V at tt. The fb buffer passed this on as a 0.16 V bump on a
low fb.

The clocked NMOS was moved to the top of both clocked stacks (next to the output node), and the
evaluating stack of the output flop was doubled to 1 um. The dip is now 0.82 V minimum and the bump
on fb is 12 mV at tt.

The dip was seen with a probe copy of ``benches/div8_tt.sp`` that measured the minimum of
``xdiv.q2`` and the maximum of fb around 21.8 ns.
