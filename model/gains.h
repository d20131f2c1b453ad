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

}  // namespace model
