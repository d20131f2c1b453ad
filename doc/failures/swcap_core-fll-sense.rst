swcap_core: FLL sense reversed by the vctl ring
===============================================

The first cut slowed the ring by raising vgp, so the mirror diode sat on the R_u branch and a bank that drew too much charge pulled err_n down and the integrator output up.
The ring's control vctl now speeds the ring as it rises, and that arrangement would drive vctl to a rail.
The mirror diode now takes the M1 (reservoir) branch and the copy feeds M2, so excess charge lifts err_n and the integrator pulls vctl down.
A disabled fll_amp rests vctl at vss, where the ring is slowest, so the loop starts by pulling vctl up, and if tap8 is dead the bank draws nothing and the loop pulls up as well.
