swcap_core: the FLL's noise is set by its transistors, not by R0
================================================================

The design parameter files take the FLL's phase noise from the paper's expression for R0 and M2, about -96 dBc/Hz at 1 MHz at m = 2 on the typical corner. The model bench's FLL noise run (``.noise`` of the current into err_n with the bank replaced by a resistor of R0) gave 3.5e-22 A^2/Hz at the fast corner on the mended core, which the fit reads as -87.1 dBc/Hz, 15.8 dB above the expression's -102.9 dBc/Hz at that corner. R0's own current noise at m = 2 is about 1.5e-23 A^2/Hz. At m = 2, M1, M2, the mirror's diode and its copy carry 240 to 320 uA each in all, in weak inversion, where a device carries close to 2qI of channel noise, 8e-23 to 1e-22 A^2/Hz, and their sum, with the diode's share mirrored at 3/4, accounts for the measured density.

With that noise the loop model, run on the fast corner's fitted file, wandered 16 to 86 ps rms after clk_out was enabled, outside the 20 ps lock window, so it printed no lock time, jitter transfer or jitter (model bench sweep run, commit 429aae5). This is not yet mended. The regulators and the mirror would need a lower gm for their current, at a higher overdrive than the 1.14 V supply leaves them, or the unit current would have to rise.

The core bench reads the same term from ``.noise`` at the settled 800 MHz code's own bias point, each enabled bank replaced by an rppd of its settled V_S/I_M1. Its first run at the typical corner (100 ps step, commit c85f086) gave -83.4, -85.5 and -87.1 dBc/Hz at 1 MHz at m = 1, 2 and 4, against the noise figure of -92 dBc/Hz at m = 2.
