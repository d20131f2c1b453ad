FLL: a bypass opened on err_p's ripple left the reference off its mean
======================================================================

The reference low-pass of fll_amp (2 us) is shorted while the loop starts, by the amplifier's start bypass after power-on and by the model bench's hold after its preset. Both shorted inpf to err_p itself. err_p carries the bank's charge pulses at the tap8 rate: in a copy of the model bench's tt run of commit d9eabeb that saved err_p and inpf (schematic, run to 400 ns), err_p swung 5.9 mV peak to peak within each tap8 period. When the hold opened at 250 ns, inpf kept the instantaneous err_p, 758.67 mV against a mean of 757.35 mV over the period. The copy reads about 0.17% per mV of drain offset, so the output jumped from 795.7 to 798.9 MHz within 30 ns and then crept back as the 2 us low-pass decayed. The same jump, 0.3 to 0.45%, stood at the hold's release at every corner of the sign-off run of commit 3b53718, and it was the base's creep that refused the model bench's fit at slow and fast.

Fix: the start bypass passes through 10 kohm (rhigh), a 100 ns lag on the 10 pF filter cap that takes the ripple at the tap8 rate down about 60 times. The model bench holds inpf at err_p's mean through two buffered 25 ns lags, which load err_p with nothing. In the model bench runs of commit 8bc7e1b (schematic, one corner each), the base window's halves then differ by 1.6 fs at tt and 107 fs at fast (against 115 and 206 before), and the 16-LSB step settles within 100 ppm in 242.6 ns with 0.04% overshoot at tt, 232.2 ns with 3.4% at fast and m = 2, and 254.7 ns with 0.14% at fast and m = 4.

It does not settle the slow corner or m = 1 at fast, whose loops ring on their own. At slow the base still swings by about 0.03% with a period near 160 ns when the hold opens at 350 ns (halves 192 fs apart), and the step rings near 7 MHz for some 400 ns. Two development runs at slow that held inpf through the amplifier's own bypass path instead, behind 10 and 3 kohm, rang the same way to within 0.1 MHz, so the ringing is the loop's at that corner and not the hold's. At fast and m = 1 the base's halves differ by 242 fs and the step goes 16% beyond its final frequency before it settles. The amplifier's start with the 10 kohm path has not run on the dco bench.
