// ------------------------------------------------------------------------
// noise.cpp  Flicker noise from octave sections
// ------------------------------------------------------------------------

#include "noise.h"

#include <cmath>

namespace model {

FlickerSource::FlickerSource(double density_at_1hz, double lowest_hz, double highest_hz,
                             Random& random)
{
    const double ratio = 2.0;
    variance_ = density_at_1hz * std::log(ratio);
    for (double corner = lowest_hz; corner <= highest_hz * 1.0001; corner *= ratio) {
        corner_hz_.push_back(corner);
        state_.push_back(0.0);
    }

    // Start each section from its stationary spread
    for (double& value : state_)
        value = std::sqrt(variance_) * random.gaussian();
}

double FlickerSource::next(double step_s, Random& random)
{
    double sum = 0.0;
    for (size_t i = 0; i < state_.size(); i++) {
        double a = std::exp(-2.0 * M_PI * corner_hz_[i] * step_s);
        state_[i] = a * state_[i] + std::sqrt(variance_ * (1.0 - a * a)) * random.gaussian();
        sum += state_[i];
    }
    return sum;
}

}  // namespace model
