Preset run that never settled
=============================

The preset run started the DCO from a guessed control voltage (0.57 V) and reservoirs at 0.4 V, and left every other node to the operating point. There err_n has no defined voltage, so it came out 0.44 V below err_p, the integrator's first stage railed and vctl swung to 1.0 V within 40 ns. The FLL then pulled back with its slow lag of about 75 ns, and after 480 ns the tap8 period was still moving 0.15% a window at the typical corner, so the preset run failed its settling check. With the inputs only set level, the reservoirs' first charges still swung vctl by 25 mV, and the period drifted 0.5% between 100 and 300 ns.

The preset run now starts from the control that the ring alone gives at the code's expected frequency. A short run of the ring with its DCO loads at seven fixed controls (0.21 us, about 25 CPU-s) finds it on a quadratic through the three nearest levels. It came within 0.5 mV of the settled control at the typical corner. For the first 60 ns err_n is switched to err_p and vctl is held at that control, so the reservoirs and the mirror settle at the ring's frequency before the FLL is released. The period then stays within 0.1% from 50 ns after the release, and the windows start 300 ns after it, 3.4 of the FLL's slow lags. A second preset run at a corrected code starts from the first run's whole state.

A second preset run at a moved code started 200 ns before its windows from the first run's state. In the full bench at the typical corner it rang 400 ppm below its settled period near 270 ns and its first window's halves differed by 317 ppm, so the run stopped. The second run now waits as long as the first, 360 ns, which that run's periods suggest is enough, but it has not been run again.
