div8: a second cycle of eight states at three times the count
=============================================================

Each TSPC flop of the Johnson counter stores the inverse of its input at the rising ``in`` edge,
so after an edge ``q1`` holds not ``twist``, ``q2`` not ``q1``, ``q3`` not ``q2`` and ``q4`` not
``q3``. With the twist an inverter, ``q1`` takes ``q4``, and fb is not ``q2``. Of the 16 states
only 8 form the divide-by-8 count. The other 8 form a second cycle of their own in which fb has
three rising edges in eight clocks (750 MHz from 2 GHz). Nothing left that cycle except a reset
with the clock running, and the logic resets div8 while the bias, and so the clock, is off. A
divider that powered up in the second cycle made every trial band of the band search count about
768.

The table gives every state as ``q1 q2 q3 q4`` after an edge, fb during the following cycle, the
next state with the old twist and with the new one, and the edges that the new ring takes to
reach the count.

===== === =========== ======== =========== ============
state fb  old next    old ring new next    edges to join
===== === =========== ======== =========== ============
0000  1   0111        second   0111        3
0001  1   1111        second   1111        3
0010  1   0110        count    0110        0
0011  1   1110        second   1110        5
0100  0   0101        count    0101        0
0101  0   1101        count    1101        0
0110  0   0100        count    0100        0
0111  0   1100        second   1100        2
1000  1   0011        second   1011        1
1001  1   1011        count    1011        0
1010  1   0010        count    0010        0
1011  1   1010        count    1010        0
1100  0   0001        second   1001        1
1101  0   1001        count    1001        0
1110  0   0000        second   0000        4
1111  0   1000        second   1000        2
===== === =========== ======== =========== ============

The count runs 0010, 0110, 0100, 0101, 1101, 1001, 1011, 1010. The second cycle runs 0000, 0111,
1100, 0001, 1111, 1000, 0011, 1110.

No two-input gate of ``q4`` and one other output can mend this. On the count the next ``q1`` must
equal ``q4``, and the count's states 1010 and 1011 differ only in ``q4``, so the gate needs
``q4`` and two more inputs. A search of every two-input and and-or-invert gate over the four
outputs in their stored polarity found none that keeps the count and breaks the second cycle.
Every fit needs not ``q3``, which no flop output carries.

The twist is now one and-or-invert gate, ``twist = not(q4 or (q1 and fourth_latch))``. The fourth
flop's input latch ``fourth_latch`` holds not ``q3`` while the clock is low, which is when the
first flop samples ``twist``. On the count the product term is always 0, so the count is
unchanged, and the gate only acts in states 1000 and 1100, which it sends to 1011 and 1001 on the
count. In both states ``q3`` has just fallen, so ``fourth_latch`` rises at the falling clock edge
and the fold has half a clock period to act. The gate loads ``q1``, ``q4`` and ``fourth_latch``
and not ``q2``, so the fb edge is unchanged and the detector's replica of div8's output stage
needs no new load. The reason for each size is given beside its device in the schematic.

The failure was found from the state table. ``benches/div8_states.sp`` starts the divider from
each of the 16 states and prints ``join_cycles``, the largest number of clock cycles until fb
runs at clock/8. On the new ring it reads 3 cycles at tt, ss_hot and ff_cold. With the product
term tied off, as in the planted fault ``div8_plain_twist``, a hand run of the same deck at tt
ends with state 0 never settling (fb 1001011010010110...), so the row fails.

At ss with the clock high for 270 ps the gate with ``fourth_latch`` missed the fold, because that
latch carries not ``q3`` only while the clock is low. The gate now takes a static not ``q3``, and
the failure note "div8: the twist's fold missed at ss with a long clock high phase" gives the
case and its bench.
