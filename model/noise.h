// ------------------------------------------------------------------------
// noise.h  Seeded random sources of the loop model
// ------------------------------------------------------------------------

#pragma once

#include <cstdint>
#include <random>
#include <vector>

namespace model {

class Random {
public:
    explicit Random(std::uint64_t seed) : engine_(seed), seed_(seed) {}

    double gaussian() { return normal_(engine_); }
    double uniform() { return uniform_(engine_); }
    std::uint64_t seed() const { return seed_; }

private:
    std::mt19937_64                        engine_;
    std::normal_distribution<double>       normal_{0.0, 1.0};
    std::uniform_real_distribution<double> uniform_{0.0, 1.0};
    std::uint64_t                          seed_;
};

// Pink (1/f) fractional-frequency noise from octave-spaced first-order
// sections. Sections of equal variance v, r apart, sum to a one-sided
// density of v / (f ln r), so v is set from the level wanted at 1 Hz.
class FlickerSource {
public:
    FlickerSource(double density_at_1hz, double lowest_hz, double highest_hz, Random& random);

    // Advances by step_s and returns the value held over the next step
    double next(double step_s, Random& random);

private:
    std::vector<double> corner_hz_;
    std::vector<double> state_;
    double              variance_;
};

}  // namespace model
