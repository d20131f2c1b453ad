bias: slow start of the cascoded multiplier at the fast corner
==============================================================

The first cascoded bias had its mirrors and cascodes at L = 2 um and its regulated NMOS cascode at 40/2 um with m = 8. On the bias bench the start from en took 770 ns at the fast corner, against 30 ns before, and ok rose with V_R at 68% of its value, so the rows ``bias_ok_after_vr`` and ``bias_vr_at_ok`` failed there. At the typical corner V_R overshot to 115% of its value when ok rose.

A transient of the bench with the inner nodes saved showed the cause. The cascode gate node vcp carried about 4 pF of PMOS gates and was pulled down only by the branch current, and the regulated cascode's gate node carried about 5 pF charged by a quarter of that current. Both slewed for several hundred nanoseconds after the start-up device had released.

The mirrors are back at L = 1 um, the PMOS cascodes are 16/1 um, the regulated cascode is a single 20/1 um device fed by half the branch current, and a second start-up device pulls vcp down with pb. The bias bench now reads a start of 39, 46 and 134 ns, V_R at 100.2, 100.0 and 96.6% of its value when ok rises, and ok 123, 232 and 11 ns after V_R at the typical, slow and fast corners (``signoff sim``, schematic). The fast corner's 11 ns is thin but holds its row.
