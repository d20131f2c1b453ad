// ------------------------------------------------------------------------
// dco.cpp  Settled windows and start of the transistor DCO
// ------------------------------------------------------------------------

#include "dco.h"

#include "measure.h"

#include <algorithm>
#include <cmath>

namespace meas {

DcoReading read_dco_window(const Trace& tap8, const Trace& vctl, const DcoWindow& window, int periods)
{
    if (periods < 2 || periods % 2 != 0)
        throw Error("a window must hold an even number of periods");

    const std::vector<double> all = rising_edges(tap8, window.threshold);
    const auto after = std::upper_bound(all.begin(), all.end(), window.end_s);
    const std::size_t count = static_cast<std::size_t>(after - all.begin());
    if (count < static_cast<std::size_t>(periods) + 1)
        throw Error("window " + window.name + ": " + std::to_string(count) + " rising edges of tap8 before "
                    + seconds(window.end_s) + ", " + std::to_string(periods + 1) + " are needed");

    const double first  = all[count - 1 - periods];
    const double middle = all[count - 1 - periods / 2];
    const double last   = all[count - 1];

    DcoReading reading;
    reading.from_s = first;
    reading.to_s   = last;
    reading.hz     = 8.0 * periods / (last - first);
    const double first_half  = (periods / 2) / (middle - first);
    const double second_half = (periods / 2) / (last - middle);
    reading.drift  = std::fabs(first_half / second_half - 1.0);
    reading.vctl_v = mean_over(vctl, first, last);
    return reading;
}

double start_time(const Trace& tap8, double threshold, const DcoReading& settled, double tolerance)
{
    if (!(settled.hz > 0) || !(tolerance > 0))
        throw Error("start needs a settled frequency and a positive tolerance");

    const std::vector<double> edges = edges_between(rising_edges(tap8, threshold), -HUGE_VAL, settled.from_s);
    for (std::size_t k = edges.size(); k >= 3; --k) {
        const double pair_hz = 16.0 / (edges[k - 1] - edges[k - 3]);
        if (std::fabs(pair_hz / settled.hz - 1.0) > tolerance)
            return edges[k - 1];
    }
    throw Error("no tap8 period before the window is off the settled frequency, so the start is not in the record");
}

}  // namespace meas
