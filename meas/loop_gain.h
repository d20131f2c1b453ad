// ------------------------------------------------------------------------
// loop_gain.h  FLL loop gain, its margins and its roots
// ------------------------------------------------------------------------

#pragma once

#include <complex>
#include <string>
#include <vector>

namespace meas {

struct LoopPoint {
    double               hz;
    std::complex<double> gain;
};

struct Margins {
    double crossover_hz;
    double phase_deg;            // phase of the loop gain at the crossover
    double phase_margin_deg;
    double hold_deg;             // phase of the tap8 hold at the crossover
    double phase_margin_hold_deg;
    double gain_margin_db;       // below 0 dB where the phase with the hold reaches -180
};

// A root of the fitted loop gain: a real one has q = 0.
struct Root {
    double hz;
    double q;
};

struct RationalFit {
    std::vector<Root> zeros;
    std::vector<Root> poles;
    double            error;     // rms of |fit/data - 1|
};

// Points from a wrdata table of frequency, gain in dB and phase in degrees,
// with the phase unwrapped.
std::vector<LoopPoint> read_loop_gain(const std::string& path, const std::string& db_column,
                                      const std::string& phase_column);

// The first fall of |L| through 1. The hold is the tap8 sample held for a
// period, a delay of half a period.
Margins loop_margins(const std::vector<LoopPoint>& points, double tap8_hz);

// s L(s) fitted as N(s)/D(s) with N of degree zeros and D of degree poles,
// D(0) = 1, by Sanathanan-Koerner iteration over the points up to max_hz.
RationalFit fit_loop_gain(const std::vector<LoopPoint>& points, double max_hz, int zeros, int poles);

// Relative gain (df/dv)/f of the ring at the control that gives target_hz,
// from settled levels (volts, hz) in the order of the ladder.
struct RingGain {
    double control_v;
    double per_v;
};

RingGain ring_gain(const std::vector<double>& volts, const std::vector<double>& hz, double target_hz);

}  // namespace meas
