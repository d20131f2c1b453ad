Trim change one entry ahead of the frozen codes
===============================================

At a trim change the filter stopped one ref cycle after the sequencer, so the FIFO entry that carried the new trim still held the running word and the next entry moved the fine code by one LSB while the codes were meant to be frozen. The filter now stops on the same edge as the sequencer, and the new trim and the frozen codes reach the core in one entry (test ``trim_freeze``).
