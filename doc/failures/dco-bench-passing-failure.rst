dco bench: a stopped oscillator passed the range rows
=====================================================

In a run where the DCO never oscillated, every failed measurement kept its old value and the band arithmetic ran on them, so the bench printed f_low_mhz = 4e-06 and overlap_min_pct = 100, both inside their limits.
A railed FLL leaves a free-running ring, which is perfectly steady and passes any settling test.
Every figure now depends on flags of the windows it reads, a window is void when its edges are missing, its halves disagree or vctl sits within 50 mV of a rail, and a void input prints a failing value (f_high_mhz = 0, f_low_mhz = 1e5, overlap_min_pct = -100, start_us = 1000).
The range figures end at the farthest settled windows, because the model of the weights cannot show that the ring reaches the outer ends of the end bands.
