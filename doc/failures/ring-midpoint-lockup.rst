Ring settles to its midpoint near vgp = 0.75 V
==============================================

At the typical corner with rsel = 3 and vgp near 0.75 V, the ring rang down after power-up and settled with all three nodes near 0.54 V, so osc stopped. The starve devices are close to cut-off there, and the high-impedance virtual rails degenerate every stage until the loop gain falls below one. Rail bleeders with their gates tied to the opposite rail failed in the same way. A weak unstarved keeper inverter (0.8/0.4 um at L = 0.5 um) is now placed across every stage, and the testbench starts each grid point from a dead supply, because keepers of half that width still stopped near 0.75 V.
