Model: the FLL's code step is not a lag after a dead time
=========================================================

The model took the DCO's settled-frequency response to a code step as a first-order lag after a dead time. The transistor FLL is an integrator with a proportional path, so its closed loop has a zero: a code step gives an immediate jump of about 28% of the step and then a 127 ns exponential at the typical corner. A lag fitted to that shape needs a negative dead time, so the fit refused it and the model bench stopped before the parameter file.

The parameter file now carries fll_jump. After the dead time the model moves the frequency by fll_jump of the step at once and lets the rest decay with fll_lag_s, in closed form between events, and superposes steps. The same closed loop, J + (1 - J)/(1 + s·tau), now carries the FLL's own noise, and its complement carries the ring's noise and the supply pushing. The fit takes the dead time, jump, lag and settled step from the mean frequency of every tap8 period from the one that holds the step to the end of the segment. The settled step is fitted because a 200 ns segment ends about 18% of the step short of it at the typical corner, which would shorten the lag. The fit refuses the step (PoorStepFit) when the fitted shape misses any tap8 period by more than 3% of the step, the drift that the settling rule accepts at a segment's end. A step with two time constants or ringing misses its early periods by 8 to 16% and is refused, and a jump that rises through an 8 ns pole is taken with a worst misfit of 2.4%.

On the DCO's development step run the fit gives a dead time of 16 to 17 ns, a jump of 0.26 to 0.30 and a lag of 110 to 118 ns, and refuses it with worst misfits of 4.3 to 6.9%, because the base of that run was still falling.

The design parameter files now hold the measured typical shape and lags scaled from the loop gain's corner spread, 183 ns at the slow corner and 63 ns at the fast corner (design estimates). With the longer lag and the present gains (K_P 208, K_I 104) the jitter transfer stays within 0.76 to 1.33 MHz with at most 1.5 dB of peaking over three seeds. The latency cases measure 4.75 reference cycles at N = 16 on the typical corner and 5.25 at N = 8 on the slow corner, against 3 and 5, and no loop gain shortens that, because the lag is the FLL's. The cold start at the slow corner and N = 8 takes 60.1 us against 60 us (seed 1).

Once the idle-unit drift was mended, the step turned out faster and of another shape (failure note on idle units). The model now carries fll_fast_lag_s, with the share J arriving through a fast lag and the rest through fll_lag_s, and the fit searches both. The model bench's sweep runs are still refused by the 3% bound: at the typical corner the step reaches 0.92 of its size, dips to 0.83 within 50 ns and then follows a lag of about 95 ns (worst miss 7.4%), and at the fast corner it overshoots by 20% and rings. That swing comes from the FLL's fast path (failure note on fll_amp's margin), not from the model, so it is not fitted away. The design parameter files now take the typical corner's best values (J 0.80, fast lag 5 ns, lag 95 ns, dead time 12 ns), and with them the latency cases measure 2.12 and 2.62 reference cycles and every cold start locks within 53.4 us.

Those sweep runs of the model bench's DCO steps cost 1786, 1760 and 1620 CPU-s at tt, fast and slow, and at the slow corner the first segment had not settled (65 ps a period between the halves of its window, with the vg capacitor of a development version). On the mended FLL the bench then ran with segments of 800 ns (3.4 us of DCO steps, 5123 CPU-s at tt, 3829 at fast and 3863 at slow). At tt the fit refused the step by a little: its best shape, a jump of 0.57 through a fast lag of 6.0 ns and the rest through a lag of 65 ns, missed one tap8 period by 3.45% of the step against the 3% bound (rms 0.75%), and the loop bench's run stopped at the same fit (failure note "Loop run stopped by the model's fit"). At the fast corner the fit accepted the step: a jump of 0.80 through a fast lag of 9.5 ns, the rest through a lag of 48 ns and a dead time of 10 ns, with a worst misfit of 3.0% of the step, inside the bound by 0.004%. The model on that fitted file did not stay within the 20 ps lock window after clk_out was enabled (16 to 86 ps rms over its runs), because of the FLL noise of that core (failure note "swcap_core: the FLL's noise is set by its transistors, not by R0"), so it printed only the monitor's 0 misses of 48. At the slow corner the coarse step's segment had not settled (27.8 ps a period between its halves), so the fit stopped there. Runs of that length did not fit a corner's budget, and the bench moved to one step from a preset (failure note "Model bench: the DCO step from a preset does not settle in 0.5 us").
