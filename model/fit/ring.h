// ------------------------------------------------------------------------
// ring.h  Ring pushing, impulse sensitivity and device noise
// ------------------------------------------------------------------------

#pragma once

#include "table.h"

#include <iosfwd>
#include <string>
#include <vector>

namespace fit {

// ------------------------------------------------------------------------
// Supply pushing at fixed control
// ------------------------------------------------------------------------

struct SupplyWindow {
    double end_s;
    double vdd_v;
};

struct Pushing {
    double frequency_hz;       // at the nominal supply
    double per_v;              // fractional frequency change per volt
};

// Windows end at the given times; each averages its last `cycles` periods
// and must agree with the half window before it within `tolerance`.
Pushing fit_pushing(const std::vector<double>& edges, const std::vector<SupplyWindow>& windows,
                    std::size_t cycles, double tolerance);

// ------------------------------------------------------------------------
// Impulse sensitivity from charge kicks
// ------------------------------------------------------------------------

struct Kick {
    double phase;              // kick time after the last rising edge, in periods
    double shift_s;            // edge delay that it leaves
    double sensitivity_s_per_c;
};

struct KickTrain {
    double first_s;            // time of the first kick
    double spacing_s;          // kick period
    std::size_t count;
    double charge_c;           // charge of one kick, into the node
};

// Free-running edges before and after each kick are fitted by lines; the
// shift is their difference at the kick. A kick whose edges stray from
// those lines by 1% of a period, or that shifts them by a tenth, is left
// out and counted; fewer than 20 kicks left (or all of a shorter train)
// throws.
std::vector<Kick> fit_kicks(const std::vector<double>& edges, const KickTrain& train,
                            std::size_t* rejected = nullptr);

// Sensitivity at a phase, periodic linear interpolation between kicks
double sensitivity_at(const std::vector<Kick>& kicks, double phase);

// ------------------------------------------------------------------------
// Bias points of a cycle and their noise
// ------------------------------------------------------------------------

struct BiasPoint {
    double phase;
    std::vector<double> volts;   // one a held node
};

// Node voltages at `count` phases of one free-running cycle that starts at
// the rising edge at or after `from`
std::vector<BiasPoint> bias_points(const Table& table, const std::vector<double>& edges,
                                   const std::vector<std::string>& nodes, double from,
                                   std::size_t count);

struct NoisePoint {
    double phase;
    double white_a2_per_hz;      // current noise density at the oscillation frequency
    double flicker_a2;           // K of K/f, from the lowest frequency
};

// One onoise_spectrum table (V^2/Hz of a 1 ohm sense, so A^2/Hz) a point
NoisePoint noise_point(const Table& spectrum, double phase, double white_hz);

struct RingNoise {
    double period_s;
    double period_jitter_s;      // rms, white device noise of all stages
    double flicker_corner_hz;    // 1/f^3 against 1/f^2
    double white_dbc_hz_1mhz;
};

// Stages alike: each adds the noise of the measured one, shifted in phase.
RingNoise combine_noise(const std::vector<Kick>& kicks, const std::vector<NoisePoint>& points,
                        double period_s, int stages);

}  // namespace fit
