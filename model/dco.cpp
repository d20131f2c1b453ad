// ------------------------------------------------------------------------
// dco.cpp  Switched-capacitor FLL oscillator
// ------------------------------------------------------------------------

#include "dco.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

// Noise levels in the parameter file are taken at this output frequency
const double noise_reference_hz = 800e6;

// During power-on the FLL is given a lag of a seventh of its start time,
// so the frequency is within 0.1% of its target when the start ends.
const double start_lags = 7.0;

// Flicker sections span the offsets that any figure integrates
const double flicker_lowest_hz  = 1e3;
const double flicker_highest_hz = 200e6;

// exp(-t / lag), and its integral lag (1 - exp(-t / lag)) from 0 to t,
// where a lag of 0 has already decayed
double decay(double elapsed_s, double lag_s)
{
    return lag_s > 0.0 ? std::exp(-elapsed_s / lag_s) : 0.0;
}

double decay_integral(double elapsed_s, double lag_s)
{
    return lag_s > 0.0 ? lag_s * (1.0 - std::exp(-elapsed_s / lag_s)) : 0.0;
}

// Share of a white sample that a first-order lag takes in one period
double lowpass_share(double period_s, double lag_s)
{
    return lag_s > 0.0 ? 1.0 - std::exp(-period_s / lag_s) : 1.0;
}

}  // namespace

// ------------------------------------------------------------------------
// Supply
// ------------------------------------------------------------------------

void Supply::add_step(double time_s, double step_v)
{
    steps_.push_back({time_s, step_v});
}

void Supply::set_ripple(double start_s, double amplitude_v, double frequency_hz)
{
    ripple_start_s_     = start_s;
    ripple_amplitude_v_ = amplitude_v;
    ripple_hz_          = frequency_hz;
}

double Supply::deviation_v(double time_s) const
{
    double v = 0.0;
    for (const Step& step : steps_)
        if (time_s >= step.time_s)
            v += step.step_v;
    if (ripple_amplitude_v_ != 0.0 && time_s >= ripple_start_s_)
        v += ripple_amplitude_v_ * std::sin(2.0 * M_PI * ripple_hz_ * (time_s - ripple_start_s_));
    return v;
}

double Supply::lagged_v(double time_s, double lag_s) const
{
    if (lag_s <= 0.0)
        return deviation_v(time_s);
    double x = 0.0;

    // Steps
    for (const Step& step : steps_)
        if (time_s >= step.time_s)
            x += step.step_v * (1.0 - std::exp(-(time_s - step.time_s) / lag_s));

    // Sinusoid started at zero, with its decaying start term
    if (ripple_amplitude_v_ != 0.0 && time_s >= ripple_start_s_) {
        double u  = time_s - ripple_start_s_;
        double w  = 2.0 * M_PI * ripple_hz_;
        double wt = w * lag_s;
        x += ripple_amplitude_v_ / (1.0 + wt * wt)
           * (std::sin(w * u) - wt * std::cos(w * u) + wt * std::exp(-u / lag_s));
    }
    return x;
}

// ------------------------------------------------------------------------
// Oscillator
// ------------------------------------------------------------------------

Dco::Dco(const Params& params, Random& random, bool noise)
    : params_(params), random_(random), noise_(noise), lag_s_(params.fll_lag_s)
{
    // One-sided fractional-frequency densities of the white terms
    double ring_fraction = params.ring_period_jitter_s * noise_reference_hz;
    ring_white_density_  = 2.0 * ring_fraction * ring_fraction / noise_reference_hz;

    double fll_level    = std::pow(10.0, params.fll_phase_noise_dbc_hz_1mhz / 10.0);
    fll_white_density_  = 2.0 * fll_level * 1e12 / (noise_reference_hz * noise_reference_hz);

    if (noise_ && params.ring_flicker_corner_hz > 0.0)
        flicker_ = std::make_unique<FlickerSource>(
            ring_white_density_ * params.ring_flicker_corner_hz,
            flicker_lowest_hz, flicker_highest_hz, random_);
}

// period = r(m) (P0 + sum of code bits times their weights), the bit-weight
// sum of the architecture, section 3.3
double Dco::settled_period_s(const DcoCode& code) const
{
    int m = __builtin_popcount(code.trim & 0xf);
    if (m == 0)
        throw std::runtime_error("DCO trim code 0 enables no trim unit");

    double period = params_.period_base_s;
    for (int i = 0; i < 5; i++)
        if (code.coarse >> i & 1)
            period += params_.period_coarse_bit_s[i];
    for (int i = 0; i < 9; i++)
        if (code.fine >> i & 1)
            period += params_.period_fine_bit_s[i];
    if (code.dsm)
        period += params_.period_dsm_s;
    return params_.trim_ratio_s_per_s[m - 1] * period;
}

void Dco::enable()
{
    if (target_hz_ <= 0.0)
        throw std::runtime_error("DCO enabled before any code was applied");
    running_  = true;
    starting_ = true;
    fast_hz_  = 0.0;
    slow_hz_  = -0.5 * target_hz_;
    lag_s_    = params_.fll_start_s / start_lags;
    next_cycle();
}

void Dco::finish_start()
{
    starting_ = false;
    lag_s_    = params_.fll_lag_s;
}

// The distance from the new target starts as the old distance less the
// step, split between the fast and slow parts. With no fast lag the jump is
// taken at once.
void Dco::move_target(double target_hz)
{
    if (running_) {
        // A negative jump cancels against the slow part only with the
        // loop's own lag, so the power-on lag takes none of it
        double jump = starting_ ? std::max(0.0, params_.fll_jump) : params_.fll_jump;
        double step = target_hz - target_hz_;
        if (params_.fll_fast_lag_s > 0.0)
            fast_hz_ -= jump * step;
        slow_hz_ -= (1.0 - jump) * step;
    }
    target_hz_ = target_hz;
}

void Dco::apply_code(const DcoCode& code)
{
    if (frozen_ && target_hz_ > 0.0)
        return;
    code_  = code;
    units_ = __builtin_popcount(code.trim & 0xf);
    move_target(1.0 / (settled_period_s(code) * period_scale_));
}

void Dco::set_period_scale(double scale)
{
    period_scale_ = scale;
    if (target_hz_ > 0.0)
        move_target(1.0 / (settled_period_s(code_) * period_scale_));
}

// Settled-path frequency and its cycles, f1 + fast exp(-t / tau_fast) +
// slow exp(-t / tau)
double Dco::fll_hz(double elapsed_s) const
{
    return target_hz_ + fast_hz_ * decay(elapsed_s, params_.fll_fast_lag_s)
         + slow_hz_ * decay(elapsed_s, lag_s_);
}

double Dco::fll_cycles(double elapsed_s) const
{
    return target_hz_ * elapsed_s + fast_hz_ * decay_integral(elapsed_s, params_.fll_fast_lag_s)
         + slow_hz_ * decay_integral(elapsed_s, lag_s_);
}

// Pushing is corrected through the FLL's closed loop, down to the residue
// inside its bandwidth
double Dco::supply_fraction(double time_s) const
{
    if (!supply_.active())
        return 0.0;
    double v    = supply_.deviation_v(time_s);
    double fast = supply_.lagged_v(time_s, params_.fll_fast_lag_s);
    double slow = supply_.lagged_v(time_s, params_.fll_lag_s);
    double corrected = params_.fll_jump * fast + (1.0 - params_.fll_jump) * slow;
    return params_.pushing_open_per_v * v
         - (params_.pushing_open_per_v - params_.fll_residue_per_v) * corrected;
}

double Dco::frequency_hz() const
{
    if (!running_)
        return 0.0;
    return fll_frequency_hz() * (1.0 + noise_fraction_ + offset_ + supply_fraction(time_));
}

// Cycles gained over elapsed_s from now
double Dco::phase_gain(double elapsed_s) const
{
    double gain = (1.0 + noise_fraction_ + offset_) * fll_cycles(elapsed_s);

    // Supply term by three-point Gauss-Legendre, exact enough over one cycle
    if (supply_.active()) {
        const double node[3]   = {-std::sqrt(0.6), 0.0, std::sqrt(0.6)};
        const double weight[3] = {5.0 / 9.0, 8.0 / 9.0, 5.0 / 9.0};
        double sum = 0.0;
        for (int i = 0; i < 3; i++) {
            double s = 0.5 * elapsed_s * (1.0 + node[i]);
            sum += weight[i] * fll_hz(s) * supply_fraction(time_ + s);
        }
        gain += 0.5 * elapsed_s * sum;
    }
    return gain;
}

void Dco::advance_to(double time_s)
{
    double elapsed = time_s - time_;
    if (elapsed < 0.0)
        throw std::runtime_error("DCO advanced backwards in time");
    if (running_) {
        phase_   += phase_gain(elapsed);
        fast_hz_ *= decay(elapsed, params_.fll_fast_lag_s);
        slow_hz_ *= decay(elapsed, lag_s_);
    }
    time_ = time_s;
}

// Solved from the phase by Newton's method on the phase integral
double Dco::time_of_phase(double phase_cycles) const
{
    if (!running_)
        return std::numeric_limits<double>::infinity();
    double need = phase_cycles - phase_;
    if (need <= 0.0)
        return time_;

    double elapsed = need / frequency_hz();
    for (int iteration = 0; iteration < 40; iteration++) {
        double error = phase_gain(elapsed) - need;
        double slope = fll_hz(elapsed)
                     * (1.0 + noise_fraction_ + offset_ + supply_fraction(time_ + elapsed));
        double step = error / slope;
        elapsed -= step;
        if (elapsed < 0.0)
            elapsed = 0.0;
        if (std::fabs(step) < 1e-19)
            break;
    }
    return time_ + elapsed;
}

// Draws the noise held over the cycle that starts now. Ring noise goes
// through 1 - T(s) of the FLL, and the FLL's own noise through T(s).
void Dco::next_cycle()
{
    if (!noise_ || !running_) {
        noise_fraction_ = 0.0;
        return;
    }
    double period = 1.0 / fll_frequency_hz();
    double fast   = lowpass_share(period, params_.fll_fast_lag_s);
    double slow   = lowpass_share(period, params_.fll_lag_s);

    double ring = std::sqrt(ring_white_density_ / (2.0 * period)) * random_.gaussian();
    if (flicker_)
        ring += flicker_->next(period, random_);
    ring_fast_lowpass_ += fast * (ring - ring_fast_lowpass_);
    ring_lowpass_      += slow * (ring - ring_lowpass_);

    // The FLL's noise falls as 1/m with the unit current I_IN = V_R m / R_u
    // (the architecture, section 5)
    double fll_density = fll_white_density_ * 2.0 / units_;
    double fll = std::sqrt(fll_density / (2.0 * period)) * random_.gaussian();
    fll_fast_lowpass_ += fast * (fll - fll_fast_lowpass_);
    fll_lowpass_      += slow * (fll - fll_lowpass_);

    double jump = params_.fll_jump;
    double ring_passed = jump * (ring - ring_fast_lowpass_) + (1.0 - jump) * (ring - ring_lowpass_);
    double fll_passed  = jump * fll_fast_lowpass_ + (1.0 - jump) * fll_lowpass_;
    noise_fraction_ = ring_passed + fll_passed;
}

}  // namespace model
