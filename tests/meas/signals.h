// ------------------------------------------------------------------------
// signals.h  Synthetic waveforms with known answers
// ------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

namespace signals {

constexpr double high = 1.2;
constexpr double mid  = 0.6;

// Piecewise-linear waveform, exact under linear interpolation
struct Signal {
    std::vector<double> time;
    std::vector<double> value;
};

// Rail-to-rail levels that switch with linear edges of the given width,
// centred on each toggle time, from 0 until stop.
Signal logic(const std::vector<double>& toggles, double edge, double stop, bool start_high = false);

// Toggle times of a clock with its first rising edge at first_rise
std::vector<double> clock_toggles(double first_rise, double period, double high_time, double stop);

double sample(const Signal& signal, double t);

// wrdata table of named signals on the union of their time points
void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<Signal>& columns);

void write_text(const std::string& path, const std::string& text);

std::string scratch(const std::string& name);
std::string case_file(const std::string& name);

}  // namespace signals
