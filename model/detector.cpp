// ------------------------------------------------------------------------
// detector.cpp  Bang-bang phase and frequency detector
// ------------------------------------------------------------------------

#include "detector.h"

#include <cmath>

namespace model {

namespace {

// bb settles within 1 ns of the later edge (bbpfd bench, every corner)
const double settle_s = 1e-9;

}  // namespace

Detector::Decision Detector::ref_edge(double time_s)
{
    if (fb_flag_)
        return decide(time_s, fb_s_, time_s);
    if (!ref_flag_) {
        ref_flag_ = true;
        ref_s_    = time_s;
    }
    return {};
}

Detector::Decision Detector::fb_edge(double time_s)
{
    if (ref_flag_)
        return decide(ref_s_, time_s, time_s);
    if (!fb_flag_) {
        fb_flag_ = true;
        fb_s_    = time_s;
    }
    return {};
}

Detector::Decision Detector::decide(double ref_s, double fb_s, double later_s)
{
    ref_flag_ = false;
    fb_flag_  = false;

    double lead = fb_s - ref_s + params_.bbpfd_offset_s;
    bool   high;
    if (params_.bbpfd_sigma_s > 0.0)
        high = random_.uniform() < 0.5 * std::erfc(-lead / (params_.bbpfd_sigma_s * M_SQRT2));
    else
        high = lead > 0.0;

    bb_           = high;
    last_error_s_ = fb_s - ref_s;
    return {true, high, later_s + settle_s};
}

}  // namespace model
