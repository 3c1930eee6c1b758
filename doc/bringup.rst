Loop bring-up
=============

The loop was first closed with every block as a behavioural stand-in (``benches/standin/``),
then with each block on transistors alone among stand-ins, at tt. ``make bringup`` repeats both
steps. The stand-ins are never part of the IP, and they never reach a sign-off run.

Running it
----------

Bring-up has its own configuration, ``bringup/towlok.toml``, outside ``signoff/``. It carries the
same corners and cells as the sign-off one and a single bench, ``loop``, whose command passes the
stand-in list to ``benches/loop.py --standin``. You choose the list with ``-D``:

.. code-block:: sh

   signoff sim bringup/towlok.toml loop --corner tt -j 1 -D standin=bias,pfd,cp,div2,div8,div4,drv \
     --out build/bringup/vco

``make bringup`` starts nine such runs side by side, one with every block as a stand-in
(``none``) and one for each block on transistors, and prints each run's figures. The bench prints
``standin_blocks``, the number of stand-ins it used. The sign-off configuration passes no list,
and its row ``standin_blocks`` (at most 0) fails any sign-off run that holds a stand-in. The
bench reads no environment variable for this.

Swing and power mean little here, because the stand-ins draw nothing from the rail and the
stand-in driver is a limiter behind 50 Ohm. With the stand-in oscillator the bench prints no
``model_error_pct``, because the stand-in loads vctrl with nothing and the model needs a positive
varactor capacitance.

Results
-------

The table comes from the nine runs that ``make bringup`` makes, here run one after another at
tt (schematic of the named block, stand-ins elsewhere, ngspice, 1 us after the release).
Every run locked with no count error. The model gap is printed only where the oscillator is on
transistors, and there the model takes the pump current of the transistor pump (291.8 uA at
code 8) while the loop ran the stand-in pump (300 uA).

.. list-table::
   :header-rows: 1

   * - Block on transistors
     - Lock error (ps)
     - Drift (ps)
     - Count error
     - Initial step (ps)
     - Model gap (% of step)
     - Loop CPU time (s)
   * - none (all stand-ins)
     - 7.5
     - 0.50
     - 0
     - 200.5
     -
     - 16
   * - bias
     - 7.5
     - 0.50
     - 0
     - 200.5
     -
     - 100
   * - pfd
     - 8.3
     - 0.07
     - 0
     - 199.5
     -
     - 289
   * - cp
     - 17.5
     - 1.02
     - 0
     - 198.5
     -
     - 438
   * - vco
     - 3.6
     - 0.64
     - 0
     - 201.9
     - 4.7
     - 234
   * - div2
     - 3.5
     - 1.00
     - 0
     - 201.0
     -
     - 107
   * - div8
     - 7.4
     - 0.50
     - 0
     - 199.0
     -
     - 264
   * - div4
     - 7.8
     - 0.50
     - 0
     - 200.2
     -
     - 166
   * - drv
     - 7.5
     - 0.00
     - 0
     - 200.5
     -
     - 76

The 7.5 ps that recurs comes from the behavioural detector and dividers, whose XSPICE flops move
an edge by up to one time step. With every block on transistors the
loop's own figures are in the README's results.
