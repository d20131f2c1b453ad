bbpfd settled too slowly for the slow corner
============================================

The first bbpfd settled bb 744 ps after the later edge at the typical corner, which left no room for ss at 1.14 V and -40 C against the 1 ns limit.
Its flags were master-slave flip-flops with about 170 ps from clock to flag, and a long-channel delay chain came before an output flip-flop.
The flags became two-stage precharged cells with weak keepers, and the capture clock now follows the both-flags gate directly, which gives 475 ps at tt and 816 ps at the slow corner.
