Lock counted inside a wide window
=================================

The settling run counted a cycle as locked when its phase error lay within 62.5 ps (5% of the 800 MHz period) and its tap8 count matched N. That window lets the loop drift 6 ps a cycle (300 ppm) and still count, and in the behavioural deck fb and tap8 are drawn from one phase, so the count could not fail. A locked cycle is now one taken by the tracking gear, inside a tail of the record whose phase errors all lie within 20 ps of the tail's mean and whose bb runs stay within the logic's in-lock limit. The record must also show a phase slope under 10 ppm over its last 64 cycles, or under 60 ppm over the whole of a shorter record, or it holds no lock at all. The gear is read from a recorder compiled with the logic.
