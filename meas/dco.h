// ------------------------------------------------------------------------
// dco.h  Settled windows and start of the transistor DCO
// ------------------------------------------------------------------------

#pragma once

#include "waveform.h"

#include <string>
#include <vector>

namespace meas {

// A window of whole tap8 periods that ends at the last rising edge before
// the end of its segment
struct DcoWindow {
    std::string name;
    double end_s     = 0;
    double threshold = 0;  // V, half the segment's supply
};

struct DcoReading {
    double hz     = 0;  // output, 8 tap8 periods
    double drift  = 0;  // |first half's frequency / second half's - 1|
    double vctl_v = 0;  // mean over the window
    double from_s = 0;
    double to_s   = 0;
};

// Throws when the segment holds fewer than periods + 1 rising edges.
DcoReading read_dco_window(const Trace& tap8, const Trace& vctl, const DcoWindow& window, int periods);

// Start: the last rising edge of the last pair of tap8 periods before the
// window whose frequency is off the settled one by more than tolerance.
// Throws when no period before the window is that far off, because the
// record then does not show the start.
double start_time(const Trace& tap8, double threshold, const DcoReading& settled, double tolerance);

}  // namespace meas
