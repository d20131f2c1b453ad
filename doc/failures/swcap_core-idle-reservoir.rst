swcap_core: idle reservoirs held from the bias
==============================================

An idle trim unit held its 30 pF reservoir at V_R through a switch to the bias's vr node, so two idle units put 60 pF on vr and slowed the bias start to microseconds at the slow corner.
An idle unit now keeps its regulator gates on vg and opens R_u at its ground end with a 40/0.13 um NMOS (about 5 ohm, inside R_u's corner spread).
M1 and M2 then carry only leakage and hold s and r from the unit itself, 0.15 to 0.38 V above V_R, and no charge flows from the bias.
The mirror slices of an idle unit are switched off at their gates, so the mirror keeps its current density at every m and no switch carries mirror current.
