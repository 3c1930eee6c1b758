drv: swing short at ss_hot
==========================

With one pre-driver stage and then with two stages of 0.5 and 1.6 mA, the output reached
420-560 mV pp at tt and 310-450 mV pp at ss_hot (``benches/drv_tran.sp``). The pre-drivers did
not fully switch the output pair, and at ss_hot the output tail had only 0.25 V across it and
lost about 14 % of its mirrored current. The pre-driver currents were raised to 0.8 and 2.3 mA,
the mirror devices widened to 8 um to lower their saturation voltage and the input bias lifted
to about 1 V. The swing is now 504 mV pp at ss_hot and 607 mV pp at tt.
