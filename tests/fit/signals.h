// ------------------------------------------------------------------------
// signals.h  Synthetic waveforms of the fit tests
// ------------------------------------------------------------------------

#pragma once

#include "table.h"

#include <functional>
#include <string>
#include <vector>

namespace signals {

constexpr double vdd = 1.2;

// Rising edges of an oscillator whose period follows period(t), solved by
// integrating its phase in steps of `step`
std::vector<double> edges_of(const std::function<double(double)>& period, double from, double to,
                             double step);

// Moves every edge by white Gaussian noise of rms sigma, from a fixed seed
void jitter(std::vector<double>& edges, double sigma, unsigned long long seed);

// A 0 to vdd clock with linear edges of `ramp` centred on each rising edge
// and half way to the next, sampled every `step` from 0 to `to`
fit::Table clock_table(const std::vector<double>& rising, double ramp, double step, double to,
                       const std::string& name);

// Adds a column sampled from a function of time
void add_column(fit::Table& table, const std::string& name, const std::function<double(double)>& value);

}  // namespace signals
