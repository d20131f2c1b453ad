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
    int           kp      = -1;     // reset gains where negative
    int           ki      = -1;
};

// Prints "name = value" for every figure whose runs succeeded. Returns
// the number of failed runs.
int print_figures(const Params& params, const FigureOptions& options);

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
JtfResult measure_jtf(const Params& params, int n, std::uint64_t seed, int kp, int ki,
                      double amplitude_s);

}  // namespace model
