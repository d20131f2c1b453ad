// ------------------------------------------------------------------------
// dco.h  Switched-capacitor FLL oscillator
// ------------------------------------------------------------------------

#pragma once

#include "noise.h"
#include "params.h"

#include <memory>
#include <vector>

namespace model {

struct DcoCode {
    int coarse = 0;
    int fine   = 0;
    int dsm    = 0;
    int trim   = 3;

    bool operator==(const DcoCode& other) const
    {
        return coarse == other.coarse && fine == other.fine && dsm == other.dsm
            && trim == other.trim;
    }
    bool operator!=(const DcoCode& other) const { return !(*this == other); }
};

// Supply deviation from the corner's vdd, as steps and one sinusoid
class Supply {
public:
    void add_step(double time_s, double step_v);
    void set_ripple(double start_s, double amplitude_v, double frequency_hz);
    bool active() const { return !steps_.empty() || ripple_amplitude_v_ != 0.0; }

    double deviation_v(double time_s) const;

    // The deviation through a first-order lag, started from zero; a lag of
    // 0 passes it unchanged
    double lagged_v(double time_s, double lag_s) const;

private:
    struct Step {
        double time_s;
        double step_v;
    };
    std::vector<Step> steps_;
    double ripple_start_s_     = 0.0;
    double ripple_amplitude_v_ = 0.0;
    double ripple_hz_          = 0.0;
};

// The FLL is an integrator with a proportional path, so after a code step
// from f0 to f1 at t = 0 the settled frequency is
//   f(t) = f1 + (f0 - f1) (J exp(-t / tau_fast) + (1 - J) exp(-t / tau))
// with J = fll_jump, tau_fast = fll_fast_lag_s (0: at once) and tau =
// fll_lag_s, and steps superpose. The same closed loop
//   T(s) = J / (1 + s tau_fast) + (1 - J) / (1 + s tau)
// carries the FLL's own noise, and 1 - T(s) the ring's noise and pushing.
class Dco {
public:
    Dco(const Params& params, Random& random, bool noise);

    // Settled period at a code (the datasheet's bit-weight sum)
    double settled_period_s(const DcoCode& code) const;

    // Power and codes
    void enable();
    void finish_start();
    void apply_code(const DcoCode& code);
    bool running() const { return running_; }

    // Phase in output cycles
    void   advance_to(double time_s);
    double time_of_phase(double phase_cycles) const;
    void   next_cycle();
    double phase_cycles() const { return phase_; }
    double time_s() const { return time_; }
    double frequency_hz() const;
    double settled_frequency_hz() const { return target_hz_; }
    double fll_frequency_hz() const { return target_hz_ + fast_hz_ + slow_hz_; }

    // Every period scaled, as temperature moves R0 (rhigh -2300 ppm/K)
    void set_period_scale(double scale);

    // Disturbances and faults
    Supply& supply() { return supply_; }
    void set_offset(double fractional) { offset_ = fractional; }
    void freeze_codes(bool frozen) { frozen_ = frozen; }
    bool frozen() const { return frozen_; }

private:
    void   move_target(double target_hz);
    double fll_hz(double elapsed_s) const;
    double fll_cycles(double elapsed_s) const;
    double supply_fraction(double time_s) const;
    double phase_gain(double elapsed_s) const;

    const Params& params_;
    Random&       random_;
    bool          noise_;
    Supply        supply_;

    bool   running_  = false;
    bool   starting_ = false;
    bool   frozen_   = false;
    double time_     = 0.0;
    double phase_    = 0.0;

    // FLL state: the code's settled target and the two decaying parts of
    // the frequency's distance from it
    double target_hz_ = 0.0;
    double fast_hz_   = 0.0;
    double slow_hz_   = 0.0;
    double lag_s_     = 0.0;

    // Noise held over the current cycle
    double noise_fraction_ = 0.0;
    double ring_fast_lowpass_ = 0.0;
    double ring_lowpass_      = 0.0;
    double fll_fast_lowpass_  = 0.0;
    double fll_lowpass_       = 0.0;
    double ring_white_density_ = 0.0;
    double fll_white_density_  = 0.0;
    std::unique_ptr<FlickerSource> flicker_;

    double  offset_ = 0.0;
    int     units_  = 2;
    double  period_scale_ = 1.0;
    DcoCode code_;
};

}  // namespace model
