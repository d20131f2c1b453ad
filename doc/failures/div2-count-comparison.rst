div2 testbench compared edge counts exactly
===========================================

The first typical-corner run of the div2 testbench reported 1400 MHz although q and qb divided correctly at 1800 MHz and above.
The edge counts are formed as the mean of a 0/1 vector times its length, which came out a fraction below the whole number, so the exact comparison failed.
Each count is now compared with its expected value within half a count.
