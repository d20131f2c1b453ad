// ------------------------------------------------------------------------
// measure.h  Edge, period, lock and power measurements
// ------------------------------------------------------------------------

#pragma once

#include "waveform.h"

#include <cmath>
#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// A time for messages, such as "1.5e-07 s"
std::string seconds(double t);

// Crossing times by linear interpolation, in seconds
std::vector<double> rising_edges(const Trace& trace, double threshold);
std::vector<double> falling_edges(const Trace& trace, double threshold);
std::vector<double> edges_between(const std::vector<double>& edges, double from, double to);
double value_at(const Trace& trace, double t);

// Period
struct Period {
    std::size_t edges;
    double      mean;    // s
    double      jitter;  // rms deviation of the periods from the mean, s
};

Period period_of(const std::vector<double>& edges);

// Lock
struct LockEdges {
    std::vector<double> ref_rise;
    std::vector<double> ref_fall;
    std::vector<double> fb_rise;
    std::vector<double> osc_rise;
};

struct Cycle {
    double time;                  // reference rising edge, s
    double phase_error;           // t_fb - t_ref, s
    int    count;                 // osc rising edges since the previous fb edge
    bool   bb;                    // bb at the next falling reference edge
    bool   tracking  = false;     // filter in its tracking gear when it takes bb
    double code_step = std::nan("");  // filter word change on taking bb, fine LSB
};

std::vector<Cycle> reference_cycles(const LockEdges& edges, const Trace& bb, double threshold);

// Mean by the trapezoid rule on the simulator's own points, cut at the
// window ends; the window must lie inside the record
double mean_over(const Trace& trace, double from, double to);

// Power
double mean_power(const Trace& current, double vdd, double from, double to);

}  // namespace meas
