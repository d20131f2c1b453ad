swcap_core: the FLL rings at the slow corner through vg
=======================================================

With bias good latched, the FLL started at the slow corner but its tap8 periods swung by up to ±6% at a period of about 50 ns and the swing was still ±0.5% 800 ns after the start. In the same development deck (the DCO without its ÷N counter, from a supply ramp, trim 0011, rsel 3, codes near 760 MHz) the 50 ns means settled, so the swing sat on top of a working loop.

vg carries the gates of the eight 200 um regulators of the four units, and their gate capacitance couples the reservoir and R_u nodes, which the bank pulses every tap8 period, straight onto the bias's vg and V_R. At -40 C in the ss corner M1's gain to that ripple is highest and the bias's own impedance on vg is highest, so the pulses and the bias formed a loop with too little damping.

A 5 pF cap_cmim from vg to ground cured the swing: the same deck at the slow corner then swung by at most ±0.2% within 50 ns from 1.4 us on. But with vg stiff, the source ripple went straight into the regulators' gate drive, and the swcap_core bench's least saturation margin at the slow corner fell from 42 to -57 mV. A 1.25 pF capacitor on each unit's own regulator gate node, behind its transmission gate, cures the swing as well (at most ±0.05% within 50 ns from 1.4 us on) but it costs the same margin: the swcap_core bench's least margin at the slow corner is -55 mV, at its 400 MHz setting, against the block's row of 25 mV, which is left open. The regulators need more drain headroom at the slow corner before both can hold. The runs were the development decks step_slow_latch (bias latch alone), step_slow_vg (capacitor on vg) and step_slow_A (capacitor on each unit's gate node), each 1.6 us, and copies of the swcap_core bench at the slow corner.
