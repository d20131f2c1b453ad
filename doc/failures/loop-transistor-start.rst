Transistor run kicked at its start
==================================

The transistor run started with uic from the preset run's node voltages. With uic the devices' inner nodes start at 0 V, and the first time step of the large amplifier and mirror devices drove vctl to 1.38 V. The DCO fell to 422 MHz within 30 ns, rang up to 982 MHz and was still 5% slow at the end of the 430 ns run, so no cycle counted. The run now takes its operating point with every DCO node held at the preset state and a 1 Gohm shunt on every node, as the preset run does. In a 30 ns check at the typical corner vctl moved by 45 mV for under 2 ns at the start and then stayed within 3 mV of the preset, with err_p within 9 mV of err_n.
