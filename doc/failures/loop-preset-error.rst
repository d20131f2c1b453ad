Fitted preset 0.9% fast
=======================

At the typical corner the loop bench fits the tap8 period at fine codes 52 and 244 and interpolates code 101 for 800 MHz, but the whole transistor loop runs at about 808 MHz at that code, so the run meant to start in lock starts 1 ns off and drifts about 200 ps a reference cycle. The likely cause is a fine-bit weight error between the two fit codes (code 101 sets bit 6, which neither fit code sets), which the dco bench's superposition check should confirm. It is not fixed yet: a third fit segment at the interpolated code, or a fit at codes sharing its upper bits, would remove it.
