swcap_core: an idle unit's M2 leaks into err_n at the fast corner
=================================================================

The core bench at the fast corner failed its settle check on the 800 MHz code's first read, 440 ns after power-on in the sign-off run of commit 8a0ea35 and 700 ns after it in a run with longer reads. The error current did not ring. It drifted by about 0.4 uA every 100 ns for as long as the read lasted, while M1's current and the reservoir voltage of the active units had settled within 1e-4.

A development copy of the bench's deck at the fast corner (20 ps step, 1 us from power-on) saved the idle units' nodes. In an idle unit R_u is opened at its ground end and the regulator gate is pulled to ground, so R_u's node r floats on its 20 pF C_R. M2 then sits at zero V_GS, and at 125 C its 150 um width leaked 5.6 uA into err_n at first. The leak charged C_R and cut itself off as r rose, but only slowly: r rose from 28 mV to 97 mV in 800 ns, and the leak fell from 5.6 uA to 0.74 uA. The same leak reaches err_n in the DCO, so the FLL's settled frequency drifted with it after power-on and after every trim change that idles a unit. Before C_R was added, r had almost no capacitance and found its own level within nanoseconds.

Each unit now holds an idle r near V_R with a keeper of 1/100 of M2, fed from vdd through a PMOS that the unit's enable turns off, as the reservoir's keeper holds S. M2 then sits at about -V_R and its leak falls by several decades. C_R is also charged already when the unit is enabled, so a trim change no longer has to charge 20 pF from ground through M2.

The idle mirror slices leak as well (about 0.56 uA from each idle copy at the fast corner), but that leak is steady, and the idle diodes' leak into err_p is mirrored at the same 3/4 ratio, so the two cancel in the comparison.
