Core bench: the noise run of a sample drew another core
========================================================

A mismatch sample gives every run of a bench the same seed, and the kit draws each device's mismatch when its instance is expanded, in the order of the instances in the deck. The core bench's transient placed the tap8 driver and sc_phase ahead of the bias and the core, while its noise deck placed the bias and the core first. Both decks of one sample therefore drew the core from different places in the sequence. In sample 1 at tt, unit 0's R_u read 2.39 standard deviations in the transient and 0.87 in the noise deck (nsmm_rsh of its rppd, read through an @-parameter in both decks of the bench as it stood, schematic). The FLL figure of every earlier sample was thus taken on a core other than the one whose settled frequencies were read, with the bank resistance of the first applied to the second. No row with samples reads that figure, so no row was passed wrongly.

A further device placed ahead of the core in a development deck moved the same reading from 0.35 to 0.69, and one placed after the core left it unchanged, which shows the order rule.

Both decks now begin with the bias, its loads and the core, in the same order, and every other instance follows. The transient reads unit 0's drawn R_u before its transient, and the noise run reads it again after each of its three resets. The bench fails if any reading differs, and in a sample also if the reading equals the nominal models' value of 1, which would mean that no mismatch acts.

The kit replicas that set the codes were drawn as well, so a sample read other codes and another pair than its corner (in sample 1 at tt the 800 MHz code at fine 113 against 110, and the least pair at coarse 6 and 7 against 5 and 6). Setting mm_ok = 0 on the replicas is no cure, because the kit's rppd then reads one standard deviation off its nominal value (3199.05 against 3194.55 ohm at tt). A sample's replica run now takes the corner's nominal models, written from the sample's header with the mismatch libraries and the seed removed, and reads the corner's own codes and pair.
