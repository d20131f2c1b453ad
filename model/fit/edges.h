// ------------------------------------------------------------------------
// edges.h  Threshold crossings and periods over whole cycles
// ------------------------------------------------------------------------

#pragma once

#include <cstddef>
#include <vector>

namespace fit {

// Rising crossings, linearly interpolated between the samples around each
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold);

// Edges inside [from, to]
std::vector<double> edges_between(const std::vector<double>& edges, double from, double to);

// Mean period over the last `cycles` whole cycles before `to`. Throws when
// the window holds fewer edges.
double period_before(const std::vector<double>& edges, double to, std::size_t cycles);

// Linear interpolation of a sampled signal, clamped at the ends
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Mean of a sampled signal over [from, to], trapezoidal
double mean_between(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to);

}  // namespace fit
