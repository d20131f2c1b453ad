Transistor run kicked at its start
==================================

The transistor run started with uic from the preset run's node voltages. With uic the devices' inner nodes start at 0 V, and the first time step of the large amplifier and mirror devices drove vctl to 1.38 V. The DCO fell to 422 MHz within 30 ns, rang up to 982 MHz and was still 5% slow at the end of the 430 ns run, so no cycle counted. The run now takes its operating point with every DCO node held at the preset state and a 1 Gohm shunt on every node, as the preset run does. In a 30 ns check at the typical corner vctl moved by 45 mV for under 2 ns at the start and then stayed within 3 mV of the preset, with err_p within 9 mV of err_n.

The start is still not in lock. In the loop part's run at the typical corner the FLL moved vctl 4 mV above the preset's 0.5545 V within 30 ns, so the output ran at 809.8 MHz before the step and came back to 800.4 MHz only over the counted cycles, and fb came 130 ps early at the step's first comparison. No cycle counted. Holding err_n at err_p and vctl at the preset for the first 30 ns, as the preset run does, is the likely mend, but with those holds and every DCO node held by .ic the operating point failed its gmin stepping in two tries, so it is not in the bench yet. The transistor rows stay open.
