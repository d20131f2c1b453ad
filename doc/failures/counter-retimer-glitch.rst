counter fb retimer sagged at every osc rise
===========================================

At the slow corner the output node of the TSPC fb retimer fell from 1.14 V to 0.40 V at every osc rise while fb was low, and fb itself rose to 63 mV.
The output stack started to discharge through the clock device before the precharged n2 node had fallen, which is the known race of the three-stage TSPC flip-flop.
The clock device was moved to the foot of the output stack, the n2 pull-down was widened to 2 um and a weak keeper was added, so the node now stays above 0.94 V at the slow corner for about 40 ps more clock-to-fb delay.
