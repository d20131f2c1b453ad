Ring bias settled too slowly after power-up
===========================================

The first rail-referenced bias decoupled vgp to vdd and vgn to vss with 0.6 pF each and used a one-unit diode. At the typical corner with vctl = 0.6 V the ring needed more than 30 ns from power-up to reach its frequency, because the diode and the replica charge the decoupling and starve gates with a few tens of microamperes. At the slow corner the same bias also ran the transconductor into its linear region, which held vgp above 0.36 V and the ring below 935 MHz at rsel 3.
The decoupling is now 96 fF on vgp and 50 fF on vgn and the diode is half a starve unit, so the bias settles within a few nanoseconds at the operating points and the slow corner reaches above 1 GHz.
