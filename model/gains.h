// ------------------------------------------------------------------------
// gains.h  Loop gain search and bb run lengths in lock
// ------------------------------------------------------------------------

#pragma once

#include "params.h"

#include <cstdint>

namespace model {

// bb run-length distribution in tracking with noise, and the in-lock
// limit that a 256-cycle window exceeds with less than 1% probability
int print_run_lengths(const Params& params, std::uint64_t seed, int kp, int ki);

// Jitter transfer at N = 8 and 16 over a grid of K_P with K_I = K_P / 128
int print_gain_search(const Params& params, std::uint64_t seed);

// Jitter-transfer bandwidth kept at least this share inside 0.5 to 3 MHz
constexpr double jtf_low_hz     = 0.5e6;
constexpr double jtf_high_hz    = 3e6;
constexpr double jtf_margin     = 0.10;
constexpr double jtf_peaking_db = 2.0;

struct GainChoice {
    int    kp;
    int    ki;
    double share;          // of the walk gain
    double least_hz;       // bandwidth, least and greatest of N
    double greatest_hz;
    double peaking_db;
    bool   kept;           // inside the margins and the peaking
};

// K_P nearest the walk gain whose jitter transfer at every N keeps the
// margin from both ends with at most 2 dB of peaking, K_I = K_P / 128,
// tried on the seeds that the figures' jitter-transfer runs take. With no
// such K_P the one with the widest worst margin is returned, not kept.
GainChoice choose_gains(const Params& params, std::uint64_t seed);

}  // namespace model
