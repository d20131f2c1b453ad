// ------------------------------------------------------------------------
// lock.h  Lock, transistor-cycle and step-response figures
// ------------------------------------------------------------------------

#pragma once

#include "measure.h"

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// Filter state after one rising reference edge, as the logic recorder
// writes it
struct CodeRecord {
    double time;      // s
    bool   tracking;  // gear that the next update of the filter uses
    double word;      // filter output word, fine LSB
};

std::vector<CodeRecord> read_codes(const std::string& path);

// Cycle k takes its gear from the first record after its reference edge and
// its code step from the difference to the record of cycle k + 1.
void attach_codes(std::vector<Cycle>& cycles, const std::vector<CodeRecord>& records);

// ------------------------------------------------------------------------
// Lock
// ------------------------------------------------------------------------

struct LockRule {
    int         n            = 16;
    double      band         = 20e-12;  // s either side of the mean phase
    double      slope_long   = 10e-6;   // bound over slope_cycles
    double      slope_short  = 60e-6;   // bound over a shorter record
    std::size_t slope_cycles = 64;
    int         run_limit    = 16;      // longest bb run allowed in lock
};

struct Lock {
    std::size_t cycles = 0;  // held at the end of the record
    double      mean   = 0;  // phase error over those cycles, s
    double      spread = 0;  // rms deviation from the mean, s
    double      slope  = 0;  // d(phase error)/dt over the slope window
};

Lock held_in_lock(const std::vector<Cycle>& cycles, const LockRule& rule);

// Length of the bb run that ends at each cycle
std::vector<int> bb_runs(const std::vector<Cycle>& cycles);

// Least-squares slope of the phase error against time over cycles[first, end)
double phase_slope(const std::vector<Cycle>& cycles, std::size_t first);

// ------------------------------------------------------------------------
// Transistor cycles
// ------------------------------------------------------------------------

struct TransistorRule {
    int    n          = 16;
    double resolution = 5e-12;   // bb may take either sign inside this
    double window     = 40e-12;  // largest phase error of a counted cycle
};

// Cycles from the first one that are in tracking, count N, keep the phase
// error inside the window, give bb the sign of the error and move the code
// against bb
std::size_t transistor_cycles(const std::vector<Cycle>& cycles, const TransistorRule& rule);

// ------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------

// Cycle table as the lock command writes it (cycle, time_s, phase_error_ps,
// count, bb, tracking, code_step_lsb), from a run that has no waveform
std::vector<Cycle> read_cycles(const std::string& path);

// Phase errors (s) from the phase_error_ps column of a cycle table
std::vector<double> read_phase_errors(const std::string& path);

// ------------------------------------------------------------------------
// DCO step lag
// ------------------------------------------------------------------------

struct StepLag {
    double period_low;   // settled period before the step, s
    double period_high;  // settled period after it, s
    double lag;          // phase lost against an instant step, over the frequency step, s
};

// Edges of one clock through a code step acting at step. Each window's
// edges are fitted by a line in their index, so the phase follows the first
// line up to the step and the second one after the response settles. The
// lag is the time by which the second line's phase trails an instant step,
// which is the delay of a first-order response that loses the same phase.
StepLag step_lag(const std::vector<double>& edges, double low_from, double low_to, double step,
                 double high_from, double high_to);

// rms difference of the two phase-error responses over their first cycles,
// in percent of the transistor run's first phase error
double step_response_error(const std::vector<double>& model, const std::vector<double>& transistor,
                           std::size_t cycles);

}  // namespace meas
