Model bench: the DCO step from a preset does not settle in 0.5 us
=================================================================

The model bench runs one DCO code step from a preset, so that a corner stays under 15 CPU-minutes.
vctl is preset at the ring's control for the base code's predicted frequency, and the reservoirs and err_p, err_n at the fll_noise run's operating point.

In the first preset run at tt (commit b8e8802) the base code was chosen from the law with the reservoir term, which is about 11% high, and vctl did not hold its preset: it fell to 0.38 V within 9 ns and the FLL swung from 312 to 1038 MHz before it settled about 300 ns later.
Choosing the code from 8/(R_u C_sub) and presetting err_p and err_n took the start to 808 MHz against about 803 MHz settled, with 0.3% left after 100 ns.

The remainder then creeps by about 0.03% every 10 ns, and the step itself has a slow part.
A fine bit 8 step at tt (commit fb8dc23) took about 88% of the step within 80 ns, held for about 20 ns and took the rest over the next 200 ns, still moving 0.04% a tap8 period at the end.
A jump with a fast and a slow lag does not have that shape, and the fit refused it (worst tap8 period 4.2% of the step against 3%).
A fine bit 7 step (commit 1f4b2b8) took about 85% within 80 ns and crept after that in the same way, and the base's creep (1.10 ps a period between the halves of its window) was over the drift that the settling rule allows for that step (0.98 ps).
At the slow corner a fine bit 8 step from coarse 2, fine 0 left the band's rsel range and the FLL rang between 526 and 733 MHz for the rest of the run.

The bench now takes a fine bit 7 step inside the hop window, and a segment that does not settle refuses the fit, so the model's rows print failing figures and the loop bench still gets the parameter file.
In its runs of commit ab24063 the base did not settle at tt and slow (window drift 1.77 and 4.88 ps a period against about 0.98 ps), and at fast both segments settled but the step took 94% within 70 ns, held for about 30 ns and took the last 6% over 130 ns, which the fit's shape misses by 6.0% of the step.
A settled step needs a longer run, or a preset of the FLL's slow state (err_p and its capacitors), which has not been found.

In those runs the tt preset started the DCO at 821 MHz, which swung to 870 MHz and came back within 0.4% of its settled 805 MHz by 100 ns before the creep, and the fine bit 7 step took about 85% within 70 ns and then crept on. At the slow corner the start swung from 815 to 871 MHz, and the FLL was still ringing by 0.5% when the step came. A DCO run of 0.4 to 0.44 us is all that a corner's 15 CPU-minutes held at the 1130 to 1150 CPU-s a simulated us of these runs. On the fast corner's refused file the model would give a lock time of 51.5 us, a bandwidth of 2.65 to 2.81 MHz, 1.35 dB of peaking, 10.3 ps of jitter (estimate), no missed monitor case and no false flag, which the bench prints as comments only.
