Phase-domain model
==================

.. note::
   The model is not built yet. ``towlok.loop`` holds its loop gain already: the open-loop gain
   with the detector's half-period sampling delay and the R3-C3 pole, and the closed-loop
   bandwidth and peaking that sized the filter. Its other items stand in
   ``signoff/pending``.

The model takes its parameters from block benches run at the same corner: the band table,
Kvco and supply pushing of the oscillator, the pump current per code, its mismatch, noise and
supply sensitivity, the detector's reset pulse and noise, the filter's R and C, and the delay,
noise and supply sensitivity of the dividers, the reference replica and the driver.

Two inputs come from the review of the plan:

- The start-up time of the bias, oscillator and preset filter, from a transient that starts
  from en low with every node discharged, at every corner. The cold-start lock time uses it,
  and the model fails when it exceeds the sequencer's wait.
- The oscillator's pushing through vvar and ib as well as through its own supply, from the
  oscillator bench with the transistor bias on the same rippled rail, and the noise that
  reaches the tank through vvar and ib.

Random jitter is an estimate from ``.noise`` at the cycle's bias points and the oscillator's
impulse sensitivity, and is labelled as one.
