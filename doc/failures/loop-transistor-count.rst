Transistor cycles counted on a drifting loop
============================================

The transistor run started from a preset interpolated between two fit codes that was 0.9% fast, and fb drifted about 200 ps a cycle, yet 12 of 12 cycles counted. A large phase error gives the right count and the right sign of bb on every cycle, so the rule could not fail. The preset now comes from a DCO run at the preset fine code itself, with dsm low and then high, and the filter starts at that code plus the fraction that gives 800 MHz, so the run starts inside the lock window. The run starts in the tracking gear, the filter word is recorded after every reference edge, and a cycle counts only while its phase error stays within the step plus 20 ps and its code moves against bb.
