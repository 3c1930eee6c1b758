div2: master and slave loop without inversion
=============================================

The slave's sample pair was wired so that it copied the master without inversion. The loop then
latched one state and never divided (``benches/div2_tran.sp`` at tt, sp high and sn low for the
whole run). The gates of the slave's sample pair were swapped, so the master now samples the
inverted slave output.
