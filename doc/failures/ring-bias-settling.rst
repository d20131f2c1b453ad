Ring bias settled slowly and capped the slow corner
===================================================

The first rail-referenced bias decoupled vgp to vdd and vgn to vss with 0.6 pF each. At the typical corner with vctl = 0.6 V and rsel 3 the ring had still not reached its frequency 50 ns after power-up, because the transconductor and the replica charge that decoupling and the starve gates with a few tens of microamperes.
With 0.2 and 0.1 pF and a diode of one starve unit the bias settled, but at the slow corner the transconductor entered its linear region with vgp at 0.36 V, and the ring reached only 935 MHz with rsel 3 and vctl = vdd.
The diode is now half a starve unit, so the same current gives a larger V_SG, and the decoupling is 96 fF on vgp and 50 fF on vgn. The bias settles within a few nanoseconds at the operating points, and the slow corner reaches 1042 MHz at vctl = vdd.
