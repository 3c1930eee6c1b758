div2: slow edges from the CML-to-CMOS converter
===============================================

A self-biased inverter followed by one inverter gave 190 ps edges (10-90 %) and did not reach
the rails at tt (``benches/div2_tran.sp``). The 2 GHz CML swing of about 0.45 V pp has too little
slope for two stages. A third inverter was added and the stages widened, which gives 40 ps at tt
and about 60 ps at ss_hot into the 10 fF stand-in.
