// ------------------------------------------------------------------------
// figures.h  Figures of the model bench
// ------------------------------------------------------------------------

#pragma once

#include "params.h"

#include <cstdint>
#include <string>
#include <vector>

namespace model {

struct FigureOptions {
    std::uint64_t seed    = 1;
    bool          stretch = true;
    // Register settings written before enable, reset values where negative
    int kp         = -1;
    int ki         = -1;
    int run_limit  = -1;
    int first_gear  = -1;
    int gear_length = -1;
};

// Prints "name = value" for every figure whose runs succeeded. Returns
// the number of failed runs.
int print_figures(const Params& params, const FigureOptions& options);

// Divide ratios, seeds and amplitude of the jitter-transfer rows
constexpr int    jtf_divide_ratios[] = {8, 12, 16};
constexpr double jtf_amplitude_s     = 5e-12;
inline std::uint64_t jtf_seed(std::uint64_t seed, int n) { return seed + 100 + n; }

// Jitter transfer of a locked loop at one N
struct JtfPoint {
    double frequency_hz;
    double gain_db;
};
struct JtfResult {
    bool                  ok = false;
    std::string           failure;
    double                bandwidth_hz = 0.0;
    double                peaking_db   = 0.0;
    double                lock_time_s  = 0.0;
    std::vector<JtfPoint> points;
};
// Phase error of every fb edge after a reference phase step in lock, for
// the comparison with the transistor loop
int print_phase_step(const Params& params, int n, double step_s, std::uint64_t seed, bool noise);

JtfResult measure_jtf(const Params& params, int n, std::uint64_t seed,
                      const FigureOptions& options, double amplitude_s);

}  // namespace model
