// ------------------------------------------------------------------------
// params.h  Fitted parameters of the loop model at one corner
// ------------------------------------------------------------------------

#pragma once

#include <stdexcept>
#include <string>

namespace model {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Periods are at the default trim (m = 2) and rsel from N = 16. Noise
// levels are taken at 800 MHz and scaled as fractional frequency noise.
struct Params {
    std::string corner;
    double vdd_v;
    double ref_hz;

    // DCO code to period
    double period_base_s;
    double period_coarse_bit_s[5];
    double period_fine_bit_s[9];
    double period_dsm_s;
    double trim_ratio_s_per_s[4];       // index m - 1

    // FLL: after the dead time a code step moves the frequency by fll_jump
    // of the step with time constant fll_fast_lag_s (0: at once), and the
    // rest with time constant fll_lag_s
    double fll_jump;
    double fll_fast_lag_s;
    double fll_lag_s;
    double fll_delay_s;
    double fll_start_s;
    double pushing_open_per_v;
    double fll_residue_per_v;

    // Noise
    double ring_period_jitter_s;
    double ring_flicker_corner_hz;
    double fll_phase_noise_dbc_hz_1mhz;

    // Detector and reference
    double bbpfd_offset_s;
    double bbpfd_sigma_s;
    double ref_jitter_s;
};

// Every field must be present exactly once. A missing, repeated, unknown
// or unparsed field throws ParamError naming it.
Params load_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source);

}  // namespace model
