Transistor run kicked at its start
==================================

The transistor run started with uic from the preset run's node voltages. With uic the devices' inner nodes start at 0 V, and the first time step of the large amplifier and mirror devices drove vctl to 1.38 V. The DCO fell to 422 MHz within 30 ns, rang up to 982 MHz and was still 5% slow at the end of the 430 ns run, so no cycle counted. The run now takes its operating point with every DCO node held at the preset state and a 1 Gohm shunt on every node, as the preset run does. A 30 ns check at the typical corner held vctl within 3 mV of the preset and err_p and err_n within 5 mV of each other from the first point.
