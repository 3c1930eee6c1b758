div8: ripple divider missed the retiming edge at ss_hot
=======================================================

The first cut of ``div8`` was a ripple chain of three TSPC toggle stages whose 250 MHz output was
retimed by a flop clocked from ``in``. At ss_hot and 2 GHz the chain took about 415 ps from an
``in`` edge to the change of its last stage, so the falling change missed the next ``in`` edge and
fb came out with 63.6 % duty (five cycles high, three low). The rising change had under 100 ps of
margin, so fb's rising edge could also have moved by a whole ``in`` cycle.

The divider was redrawn as a four-flop Johnson counter with every flop clocked from ``in``, so each
flop has a full ``in`` period for one clock-to-output delay. It has the same device count and now
divides correctly up to 3.4 GHz at ss_hot.

The failure was shown by ``benches/div8_ss_hot.sp`` on the ripple schematic (duty 0.636).
