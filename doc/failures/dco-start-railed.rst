dco: FLL started against a rail
================================

Started from an operating point with only vgp preset, the DCO ran at its ring maximum for 150 ns and took 330 ns to lock.
At the operating point the bank does not switch, so the reservoirs sat near V_G and M1 was off, err_n was 470 mV above err_p, and fll_amp drove vgp to ground as soon as the transient began.
The DCO bench now reads V_R from an operating point and starts the enabled reservoirs there with .ic, so M1 conducts at once and only vgp has to move. An .ic on err_n as well kept the operating point from converging in three of five mismatch samples, so it was dropped.
