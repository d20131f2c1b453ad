dco bench: no operating point from a window's preset
====================================================

The first band segments of the preset bench started the DCO with vctl, both integrator slices, S of the enabled units, err_p and err_n each held by ``.ic`` at the mean that the last window read.
With err_n 8 mV under err_p and the slices 15 mV above vctl, as a settled window reads them, the whole DCO found no operating point at the typical corner: gmin stepping, source stepping and the transient's own operating point all failed, and the next segment stopped at its first time point.
A development deck of the same DCO and preset converged at once with err_n held at err_p and the slices at vctl.
The bench now holds err_n at err_p and the slices and vctl together, and it raises that common start by the split and the offset that the window read, so the integrator keeps its charge and vctl falls to its preset as err_n leaves err_p.

The corner runs of commit 7b74c22 (schematic) showed that this is not yet enough.
At the fast corner the bottom segment and the lower band's top of the first pair started at their presets (vctl within 1.2 mV and 0.6 mV of where it settled) and settled to 3.4e-5 and 8.8e-6 between window halves, but for the upper band's bottom of that pair gmin stepping failed and ngspice fell back on source stepping and its transient operating point, and vctl started at 1.229 V instead of its preset of 0.427 V.
That window had not settled at its end (halves 0.20 apart), and the next preset, taken from it, failed the same way. At the typical corner the record of the same run gives no operating point for that pair's upper band's bottom and then a void window of 540.981 MHz (halves 3.0e-4 apart). The fast run also read the FLL's sign from vctl's direction after the supply step, which the down step moved 4 mV the other way, so it printed a failing sign. The sign is now 1 when the power-on window and the windows after the steps count, since vctl starts at ground and a wrong sign would hold it at a rail.
At the typical corner the bottom segment found no operating point at all and its transient stopped, and at the slow corner no band segment ran, as the slow corner's operating point already failed in the earlier bench (failure note on the DCO's operating point).
The band figures of those runs are failing values. An operating point that holds its presets at every corner is not found yet, and the bench now reads a band segment that fails as a failing figure instead of voiding the run.

The fix is to hold the whole state. Every circuit node of the deck (514 of them, found by a short run before the transient) now has its own ``.ic`` parameter, and a segment starts from the node voltages at the last time point of the segment before it. Only vctl and the four integrator slices are moved, by the difference between the preset and the last window's mean of vctl, and the supply, enable and code lines are left to their sources. With every node held, the operating point has nothing left to search for, and the transient continues from a state that the circuit itself reached.
In a development deck at the fast corner (200 ns of power-on, then two 60 ns segments at coarse 9 with fine 511 and fine 0, the second being the code that fell back on source stepping before) both operating points converged without gmin or source stepping, and vctl started at its preset.
In a run of the bench at the slow corner with every read scaled to a tenth (commit aa73fa2, ``DCO_SCALE=0.1 signoff sim sweeps/transistor.toml dco --corner slow --samples 0 -j 1``, schematic, 430 CPU-s for the transient) the supply step segment and all five band segments started at their presets (vctl 0.5952 to 0.6667 V) with no fallback of the operating point. The windows of that run are too short to read and are not figures.
In the full run at the fast corner on commit f88165e (``signoff sim sweeps/transistor.toml dco --corner fast --samples 0 -j 1``, schematic) the step segment and all five band segments converged without gmin or source stepping, and four of the five band windows settled (halves 1.3e-5 to 7.5e-5). The -5% step from the power-on's state read 812.607 MHz against 812.604 MHz when it followed the power-on in one transient.
The window at coarse 7 and fine 511 had not settled (2.5e-4), because its preset took the ratio to the law from a fine 0 segment and vctl settled 2.2 mV from it. The band segments now run at fine 511 first and then at fine 0, and the first at each fine end waits six time constants.
