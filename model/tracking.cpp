// ------------------------------------------------------------------------
// tracking.cpp  Tracking gains from the DCO's random walk
// ------------------------------------------------------------------------

#include "tracking.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

const double noise_reference_hz = 800e6;
const int    typical_n          = 16;
const int    kp_largest         = 255;
const int    walk_points        = 4000;

// C_sub at mid fine in units of c_f, and one kp count in fine LSB per
// such unit (2^-10 LSB per 1024 c_f)
double kp_lsb_per_count(int coarse)
{
    return (936.0 + 240.0 * coarse) / 1048576.0;
}

double period_at(const Params& params, int coarse, int fine)
{
    double period = params.period_base_s;
    for (int i = 0; i < 5; i++)
        if (coarse >> i & 1)
            period += params.period_coarse_bit_s[i];
    for (int i = 0; i < 9; i++)
        if (fine >> i & 1)
            period += params.period_fine_bit_s[i];
    return period;
}

// Share of a code step that the FLL has taken t after its dead time
double step_share(const Params& params, double t)
{
    auto decay = [t](double lag) { return lag > 0.0 ? std::exp(-t / lag) : 0.0; };
    return 1.0 - params.fll_jump * decay(params.fll_fast_lag_s)
               - (1.0 - params.fll_jump) * decay(params.fll_lag_s);
}

double step_time_s(const Params& params, double share)
{
    double low = 0.0, high = 1e-9;
    while (step_share(params, high) < share && high < 1e-3)
        high *= 2.0;
    for (int i = 0; i < 60; i++) {
        double middle = 0.5 * (low + high);
        (step_share(params, middle) < share ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

double fll_crossover_hz(const Params& params)
{
    double rise = step_time_s(params, 0.9) - step_time_s(params, 0.1);
    return rise > 0.0 ? 0.35 / rise : INFINITY;
}

// The FLL's own noise, white in frequency, passes one pole at the FLL's
// crossover, 0.35 over the 10 to 90% rise of its fitted step, as the
// fll_step bench reads it. Variance of the timing change over tau is the
// integral of S_y(f) |H(f)|^2 (sin(pi f tau) / (pi f))^2 up to half the
// DCO frequency. The ring's own period jitter is left out, as in the
// architecture's walk (section 4.1): with it the walk at tt grows from
// 2.3 to 2.9 ps, and a K_P that large puts the model's jitter-transfer
// bandwidth over 3 MHz.
double reference_walk_s(const Params& params, int n)
{
    const double tau       = 1.0 / params.ref_hz;
    const double top_hz    = 0.5 * n * params.ref_hz;
    const double crossover = fll_crossover_hz(params);

    double fll_level   = std::pow(10.0, params.fll_phase_noise_dbc_hz_1mhz / 10.0);
    double fll_density = 2.0 * fll_level * 1e12 / (noise_reference_hz * noise_reference_hz);

    double variance = 0.0;
    double low = std::log(1e3), high = std::log(top_hz);
    double step = (high - low) / walk_points;
    for (int i = 0; i < walk_points; i++) {
        double f = std::exp(low + (i + 0.5) * step);
        double pass   = 1.0 / (1.0 + (f / crossover) * (f / crossover));
        double window = std::sin(M_PI * f * tau) / (M_PI * f);
        variance += fll_density * pass * window * window * f * step;
    }
    return std::sqrt(variance);
}

double kp_step_s(const Params& params, int n, int* coarse_out)
{
    const double target = 1.0 / (n * params.ref_hz);
    int coarse = -1;
    double best = 1e300;
    for (int c = 0; c < 32; c++) {
        double error = std::fabs(period_at(params, c, 256) - target);
        if (error < best) {
            best = error;
            coarse = c;
        }
    }
    if (coarse_out)
        *coarse_out = coarse;
    double beta = params.period_fine_bit_s[0] / target;
    return kp_lsb_per_count(coarse) * beta / params.ref_hz;
}

TrackingGains tracking_gains(const Params& params)
{
    TrackingGains gains;
    gains.walk_s = reference_walk_s(params, typical_n);
    double unit  = kp_step_s(params, typical_n, &gains.coarse);
    if (!(unit > 0.0) || !(gains.walk_s > 0.0))
        throw std::runtime_error("no tracking gain: the fine step or the walk is not positive");
    gains.kp     = std::clamp(static_cast<int>(std::lround(gains.walk_s / unit)), 2, kp_largest);
    gains.ki     = gains.kp / 2;
    gains.step_s = gains.kp * unit;
    return gains;
}

}  // namespace model
