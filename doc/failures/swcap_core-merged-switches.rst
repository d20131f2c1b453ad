swcap_core: fine switches merged into one instance a bit move the carries
=========================================================================

The plan makes each fine bit's switches one instance with m (for example the 256 switches of fine8 as one instance with m = 256), with the capacitors kept in instances of at most 16 cells, on the ground that a switch which settles fully in phi1 does not carry its mismatch into the charge. The core bench compared that netlist with the split switches on mismatch sample 1 at tt (100 ps step). So that every other device drew the same mismatch, the merged netlist kept the split instance count, with the first instance of each bit carrying all of its cells and the others tied to vss. The 400 MHz code and the supply residue then agreed within 0.003% and 0.1%, but the 127 to 128 carry moved from 0.732 to 0.817 LSB and the 255 to 256 carry from 0.398 to 0.580 LSB, more than a tenth of each row's margin (0.073 and 0.040 LSB). The fine step moved by 0.30 points, inside its tenth of 0.84.

The switch's plate-side junction and overlap are part of its cell's capacitance, and their mismatch follows the switch's drawn width and length, so merging the switches averages a real part of each cell's error. The switches stay split in instances of at most 16 cells, and swcap_core.sp is unchanged.
