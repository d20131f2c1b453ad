Model bench: a held preset does not remove the base creep of the quiet core's FLL
==================================================================================

The model bench now starts its DCO run from a held preset. For the first 60 ns err_n is switched to err_p and vctl is held at the ring's control for the base code, so that the reservoirs and the mirror settle at the ring's frequency before the FLL is released, as in the loop bench's preset run. The run then holds a 16-LSB fine step (fine bit 4, m = 2, in the band that holds 800 MHz) and a 5% supply step with the codes frozen.

On the quiet core the preset's start is clean, but the base still creeps after it, because the creep is the FLL's slow closed-loop mode and not the reservoirs' first charges.
At tt (commit 8eb1d30, schematic, coarse 1 fine 352 to 368) the frequency dips to 788.9 MHz within 12 ns of the release, is back at 796.3 MHz by 100 ns and then rises by about 110 ppm every 40 ns up to the step at 300 ns.
At slow (same commit, coarse 1 fine 143 to 159) it rises from 803.6 MHz at 120 ns to 809.4 MHz at 360 ns, so the base window's halves differ by 960 ppm and the fit is refused.

The 16-LSB step has the same two parts.
At tt it takes a jump of 0.69 of the step with a fast lag of 23 ns and the rest with a lag of about 155 ns, and at the end of its 380 ns segment the fit puts it 4.5% of the step short of its settled value, so the frequency leaves the 100 ppm band too near the end and the bench gives no settling figure.
At slow the jump is 0.63 and the lag about 265 ns.
The supply step does not settle in its segment at either corner: at tt the -5% step takes the output from 786.1 to 639.4 MHz within 25 ns and it is still 0.3% short 370 ns later, and at slow the +5% step takes it to 906 MHz and it is still falling by 0.16% every 30 ns at the segment's end.
The residue is therefore printed but refuses the fit (677 ppm per 1% at tt and 901 at slow, unsettled readings).

The first tt run also failed on its last time point, with the time step too small exactly at the transient's stop time, which was the end of the last segment. The transient now runs 2 ns past the schedule.

The single tap8 period carries about 50 ppm of numerical noise at the 20 ps time step, and a window of four periods about 25 ppm. The settling figure is therefore read on sliding windows of four whole tap8 periods, each at its centre, and the base is held to the halves of an eight-period window.

The bench cannot settle these steps within its budget on the quiet core. The cure is the FLL with one dominant closed-loop time constant (the architecture's section on the FLL), and not a longer run.

With the FLL's reference low-pass and zero resistors merged (commit b4a3b67, schematic), the 16-LSB step itself has the shape that the model wants.
At tt it fits a lag of 29 ns in series with a pole of 9.3 ns after 13.6 ns of dead time, with a worst tap8 period 2.5% of the step off the fit, and it comes within 100 ppm about 222 ns after the code step with 0.04% overshoot (read on the run's waveform by the settling measurement, against a base that had not settled).
At fast it comes within 100 ppm about 260 ns after the step with 0.6% overshoot, read the same way.
The fit now takes a fast pole in series with the lag as a negative jump with its fast lag, which the model applies only after its power-on lag; applied during power-on, the negative share against the long start lag drove the model's frequency below zero and its cold start never ended.

The base and the supply step still refuse the fit in those runs.
Released together with err_n and vctl, the reference low-pass (2 us) kept the preset's err_p, and the base crept by about 1 ppm a ns at fast (eight-period window's halves 105 ppm apart at 300 ns).
At tt the release dipped the output to 788.8 MHz and the base came back with about 60 ns, so its halves were still 256 ppm apart at 300 ns.
The -5% supply step at tt dipped the output to 663 MHz and it was still 540 ppm off 370 ns later, while at fast the same step settled and read -40 ppm per 1%.
The bench now holds the low-pass at err_p until some 200 ns before the step, as the amplifier's start bypass holds it after power-on, and runs a longer base and supply segment (450 and 600 ns at tt).

The core alone in the FLL noise deck found no operating point at the slow corner with the merged core, and now runs with 1 Gohm shunts on every node, whose noise is about a millionth of the core's.

With the bypass held to 350 ns at the slow corner (commit ed9e5aa, schematic, coarse 1 fine 143 to 159), the FLL did not settle at all: from the release at 60 ns to the end of the run at 1.9 us the output swung between about 690 and 950 MHz with a period of about 240 ns, so no segment settled and the fit was refused. The quiet core's run at slow did not swing. The cause is not yet found, and the bench has not been run at slow without the bypass hold.
At fast on the same commit the base, the step and the supply step settled: the step came within 100 ppm in 242 ns with 0.71% overshoot, and the supply residue read -70 ppm per 1% for the -5% step. Its fit was refused (worst tap8 period 5.4% of the step off), because the step dips about 3% beyond its final frequency within 90 ns and then creeps by about 1 ppm a ns, which neither the lag nor the series pole holds.
