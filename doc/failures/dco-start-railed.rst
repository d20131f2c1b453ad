dco: FLL started against a rail
===============================

Started from an operating point with only vgp preset, the DCO ran at its ring maximum for 150 ns and took 330 ns to lock.
At the operating point the bank does not switch, so the reservoirs sat near V_G and M1 was off, err_n was 470 mV above err_p, and fll_amp drove vgp to ground as soon as the transient began.
The DCO bench now reads V_R and err_p from an operating point and starts the enabled reservoirs and err_n there with .ic, so only vgp has to move.
