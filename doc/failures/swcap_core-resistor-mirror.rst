swcap_core: a resistor copy of the comparison puts the bank's signal on vctl
============================================================================

A comparison with p+ poly loads in place of the PMOS mirror was considered, because a resistor that drops 0.45 V has about a tenth of a weak-inversion device's noise for the same current. The diode side would be a resistor R_p from vdd to err_p, and the copy a resistor R_p/0.75 from vdd to err_n, which fll_amp holds at err_p, so that the copy carries 3/4 of M1's current.

The copy then follows the bank only through err_p's voltage, and fll_amp passes that voltage to vctl as it holds err_n at err_p. With R_p near 3.8 kohm and 20 pF of integrating capacitor per unit this direct term is larger than the integrated error above about 1.5 MHz, below the FLL's crossover, and a low-pass on err_p to remove it would remove the comparison as well. The noise deck with err_n held by a fixed source could not show this, since it read the copy as quiet. The design keeps the PMOS mirror and degenerates it instead.
