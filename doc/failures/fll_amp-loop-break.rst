fll_amp: loop gain not measurable at the ports
==============================================

A first bench derived the integrator's loop gain from its transimpedance, T = H/(1 - H), and reported 5 degrees of phase margin.
The integrating capacitor also couples inn to out directly, and that feedforward dominates H near the crossover, so the figure was not a loop gain.
The bench now measures the amplifier open loop with inn held by an ideal follower, which loads out with the whole 20 pF, and the second stage was sized to keep 45 degrees with that load.
