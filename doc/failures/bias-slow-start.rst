bias: no start at the slow corner
=================================

At the slow corner the bias took 2.3 us to bring V_R within 5% of its value after en, and in the DCO its start-up could not move within the 2 ns ramp that the transient fallback gave it.
Two idle 30 pF reservoirs hung on V_R, and the start-up pull-up was a 0.15/8 um PMOS that charged its node slowly when cold.
The idle reservoirs are now held by their own trim units, so V_R carries only gate and wire load, and the start-up device pulls pb with a 2/0.5 um NMOS.
V_R now settles within 40 ns of en at every corner.
