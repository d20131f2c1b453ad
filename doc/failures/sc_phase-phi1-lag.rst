sc_phase ended phi1 late after the falling tap8 edge
====================================================

The first sc_phase, NOR gates behind an input inverter and two buffer stages, ended phi1 about 235 ps after tap8 fell at the typical corner.
New codes are launched on that same edge, so a late phi1 lets a bank switch change while the bank is still connected to the reservoir.
phi1 is now the inverse of a NAND of tap8 and the delayed inverse of phi2, two stages from tap8, and ends 106 ps after tap8 falls.
