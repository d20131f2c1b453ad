Hop size not learnt after a wrong first hop
===========================================

With a hop preset of 240 LSB against a true 300 LSB, the first band hop left the loop 60 LSB off, which declared loss of lock and re-acquired. The correction of the hop size was cancelled by that loss, so the wrong size stayed for the next hop. The hop size is now corrected when the hold after a hop has passed and the loop is locked again in the new band, and no further hop is made until then (test ``band_hop``).
