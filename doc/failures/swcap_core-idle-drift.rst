swcap_core: idle units drift the settled frequency
==================================================

With trim 0011 the DCO never settled flat. After power-on its frequency crept up by about 0.13% a microsecond at the typical corner and 3% a microsecond at the fast corner, and a 16 LSB step seemed to settle with a tail of more than 100 ns.

An idle unit keeps its M1 and M2 gates on vg so that its reservoir stays near V_R. With the unit's phase switches off, M1 charges the 30 pF reservoir in weak inversion, and that current falls only as the reciprocal of time. M1's drain was on err_p, so the mirror read this current as bank charge and the FLL lowered the frequency to match it, less and less as it decayed. At 125 C the current is largest. With m = 4 (no idle unit) the same deck settled flat at the fast corner within 500 ns.

Steering an idle unit's M1 and M2 drains to vdd through PMOS switches cured the drift at the fast corner (settled within 300 ns, then 0.01% over 900 ns), but the active switches starved M1 at the slow corner, where err_p sits about 0.6 V above ground and a PMOS switch barely conducts (saturation margin -258 mV on the swcap_core bench). These runs were development decks of the DCO without its ÷N counter, from a supply ramp, at 780 MHz codes.

An idle unit now turns its regulators off instead: M1 and M2 share a gate node that a transmission gate connects to vg in an active unit and an NMOS pulls to ground in an idle one. A keeper of 1/100 of M1, fed from vdd through a PMOS switch that is on only in an idle unit, holds the idle reservoir near V_R, so enabling a unit still draws little charge through M1.

The same current had made the FLL look three times slower than planned (see the note on the FLL's slow settling): the step's fast part settles in about 50 ns at the typical corner.
