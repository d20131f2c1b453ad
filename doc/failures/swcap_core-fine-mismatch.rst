swcap_core: fine-bank mismatch drawn once a bit
===============================================

Each fine bit was one switch and one capacitor line with m up to 256, and a mismatch run draws one sample for a whole instance, so all 256 cells of fine8 moved together.
That gave a spread of about 2.5 LSB at the 255/256 carry and a non-monotonic carry in a third of the samples, where independent cells give about 0.19 LSB.
Every bit above 16 cells is now built of separate instances of 16 cells (fine8 of 16, fine7 of 8, fine6 of 4, fine5 of 2), and its switches likewise.
