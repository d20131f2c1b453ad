bias: start-up device left on at the slow corner
================================================

With a 0.3/2 um start-up pull-up, the start-up node settled at 0.2 to 0.33 V at the slow corner because the multiplier's copy could not sink the pull-up's current.
The start-up NMOS then stayed partly on and fed a supply-dependent current into pb, so the multiplier current rose 16% from 1.08 to 1.20 V.
The pull-up is now 0.15/6 um, the node settles below 10 mV, and V_R moves 0.10 to 0.17% per 1% of supply.
