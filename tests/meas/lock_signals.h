// ------------------------------------------------------------------------
// lock_signals.h  Synthetic reference, feedback, osc and bb signals
// ------------------------------------------------------------------------

#pragma once

#include "lock.h"
#include "measure.h"
#include "signals.h"

#include <vector>

namespace signals {

// One entry of errors and bb per reference cycle. The first reference cycle
// is never measured, because its fb edge has no predecessor.
struct LockRun {
    std::vector<double> errors;                // t_fb - t_ref, s
    std::vector<bool>   bb;                    // level from 1 ns after the reference edge
    int                 n            = 8;
    int                 short_cycle  = -1;     // drops one osc pulse before this cycle's fb edge
    double              tail         = 15e-9;  // record after the last reference edge
    double              fb_edge      = 40e-12;
    std::vector<bool>   tracking;              // empty: every cycle tracks
    std::vector<double> words;                 // empty: 0.06 LSB steps against bb
};

struct LockSignals {
    Signal ref;
    Signal fb;
    Signal osc;
    Signal bb;
};

constexpr double ref_period = 20e-9;
constexpr double ref_start  = 5e-9;

LockSignals lock_signals(const LockRun& run);

// One record 1 ns after each reference edge
std::vector<meas::CodeRecord> code_records(const LockRun& run);

std::vector<meas::Cycle> measure_cycles(const LockSignals& lock);
std::vector<meas::Cycle> measure_cycles(const LockRun& run);

}  // namespace signals
