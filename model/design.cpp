// ------------------------------------------------------------------------
// design.cpp  Parameter file from the architecture's design values
// ------------------------------------------------------------------------

#include "design.h"

#include <cstdarg>
#include <cstdio>
#include <stdexcept>

namespace model {

namespace {

// ------------------------------------------------------------------------
// Design values
// ------------------------------------------------------------------------

const double unit_resistance_ohm = 3.2e3;
const double fixed_c             = 1.67e-12;
const double coarse_unit_c       = 0.60e-12;
const double fine_unit_c         = 2.5e-15;
const double reservoir_c         = 30e-12;

// The typical corner's 800 MHz code, coarse 2 with a fine part of 247.4
const double operating_c = fixed_c + 2 * coarse_unit_c + 247.4 * fine_unit_c;

// FLL step of the model bench's typical-corner sweep run, best values of a
// fit that its 3% bound refused because of a 50 ns swing after the jump
const double typical_fll_jump       = 0.80;
const double typical_fll_fast_lag_s = 5e-9;
const double typical_fll_lag_s      = 95e-9;
const double typical_fll_delay_s    = 12e-9;
const double typical_v_r       = 0.400;

struct Corner {
    const char* name;
    double      vdd_v;
    double      rc_scale;
    double      r_unit_scale;   // R_u against typical
    double      v_r;            // V
    double      c_int_scale;    // cap_cmim, wcs at slow and bcs at fast
    double      fll_noise_dbc;  // dBc/Hz at 1 MHz, 800 MHz and m = 2
    double      residue_ppm;    // settled shift per 1% of supply
};

// FLL noise at m = 2 from the core bench's own .noise run at its settled
// bias point, and the core's settled supply residue for its 5% steps, the
// worse of +5% (147) and -5% (223) at tt, +5% at slow and -5% at fast
// (core bench runs of commit 6ee431a, schematic)
const Corner corners[] = {
    {"tt",   1.20, 1.000, 1.00, 0.400, 1.00, -92.2, 223},
    {"slow", 1.14, 1.177, 1.067, 0.442, 1.10, -92.9, 390},
    {"fast", 1.26, 0.832, 0.900, 0.419, 0.90, -92.6, 186},
};

// The lag scales inversely with the FLL crossover I_unit (K_vco/f) / (2 pi C_int),
// with I_unit = V_R / R_u and K_vco/f held at the typical corner's value
double fll_lag_s(const Corner& corner)
{
    double crossover = corner.v_r / typical_v_r / (corner.r_unit_scale * corner.c_int_scale);
    return typical_fll_lag_s / crossover;
}

void line(std::string& text, const char* format, ...) __attribute__((format(printf, 2, 3)));

void line(std::string& text, const char* format, ...)
{
    char buffer[256];
    va_list args;
    va_start(args, format);
    std::vsnprintf(buffer, sizeof buffer, format, args);
    va_end(args);
    text += buffer;
    text += '\n';
}

}  // namespace

// period = R_u C_sub k / 8 with k = C_S / (C_S + C_sub), linearised at the
// operating point: each capacitor adds R_u k^2 / 8 per farad
std::string design_params(const std::string& corner_name)
{
    const Corner* corner = nullptr;
    for (const Corner& c : corners)
        if (corner_name == c.name)
            corner = &c;
    if (!corner)
        throw std::runtime_error("no design values for corner " + corner_name);

    double k          = reservoir_c / (reservoir_c + operating_c);
    double per_farad  = unit_resistance_ohm * k * k / 8.0 * corner->rc_scale;
    double period_800 = 1.25e-9 * corner->rc_scale;
    double base       = period_800 - per_farad * (operating_c - fixed_c);

    std::string text;
    line(text, "# Suitra loop model parameters, %s corner, design values", corner->name);
    line(text, "# Written by suitra_model design --corner %s (model/design.cpp). These are", corner->name);
    line(text, "# the architecture's design values, not a fit: R_u, C_fix, C_u, c_f and C_S");
    line(text, "# (sections 3.2, 3.3), the period R_u C_sub k / 8 linearised at the typical");
    line(text, "# 800 MHz code (k = %.3f) and scaled by the corner's R0 C of %.3f (the kit's", k, corner->rc_scale);
    line(text, "# rppd unit resistor and cap_cmim at this corner), and the FLL noise at m = 2");
    line(text, "# that the core bench's .noise run gives at this corner (commit 6ee431a,");
    line(text, "# schematic), set by hand in model/design.cpp, and the core's settled supply");
    line(text, "# residue of %.0f ppm per 1%% from the same runs. The ring's", corner->residue_ppm);
    line(text, "# period jitter and flicker corner and the reference jitter are assumed");
    line(text, "# values, and the detector's resolution is the bbpfd bench's 1 ps, until");
    line(text, "# the model bench fits them.");
    line(text, "#");
    line(text, "# The FLL step shape is a design estimate, not a fit. At the typical corner the");
    line(text, "# jump of %.2f with a fast lag of %.0f ns, the lag of %.0f ns and the delay of %.0f ns",
         typical_fll_jump, typical_fll_fast_lag_s * 1e9, typical_fll_lag_s * 1e9, typical_fll_delay_s * 1e9);
    line(text, "# are the best values of the fit of the model bench's typical-corner sweep run");
    line(text, "# (fine bit 8 step, m = 2). The fit refused them, because the step overshoots");
    line(text, "# to 0.92 and dips to 0.83 within 50 ns, a swing that this shape leaves out.");
    line(text, "# That run predates the 3/4 mirror, the p+ poly R_u and the class-AB");
    line(text, "# integrator output, which change the step's shape.");
    line(text, "# The slow and fast lags are the typical lag scaled by the FLL crossover");
    line(text, "# I_unit (K_vco/f) / (2 pi C_int), I_unit = V_R / R_u, with R_u x%.3f (slow)", corners[1].r_unit_scale);
    line(text, "# and x%.3f (fast), V_R 0.442 and 0.419 V against 0.400 V, and C_int +10%% (wcs)", corners[2].r_unit_scale);
    line(text, "# and -10%% (bcs). K_vco/f is assumed at the typical corner's in-loop value at");
    line(text, "# every corner, and the jump at its typical value.");
    line(text, "# This corner: R_u x%.2f, V_R %.3f V, C_int x%.2f.",
         corner->r_unit_scale, corner->v_r, corner->c_int_scale);
    line(text, "%s", "");
    line(text, "corner = %s", corner->name);
    line(text, "vdd_v  = %.2f", corner->vdd_v);
    line(text, "ref_hz = 50e6");
    line(text, "%s", "");

    line(text, "# Code to period");
    line(text, "period_base_s         = %.5e", base);
    for (int i = 0; i < 5; i++)
        line(text, "period_coarse_bit%d_s  = %.5e", i, per_farad * coarse_unit_c * (1 << i));
    for (int i = 0; i < 9; i++)
        line(text, "period_fine_bit%d_s    = %.5e", i, per_farad * fine_unit_c * (1 << i));
    line(text, "period_dsm_s          = %.5e", per_farad * fine_unit_c);
    for (int m = 1; m <= 4; m++)
        line(text, "trim_ratio_m%d_s_per_s = 1.0", m);
    line(text, "%s", "");

    // 1%/% open loop, the core bench's residue settled
    line(text, "# FLL");
    line(text, "fll_jump              = %.2f", typical_fll_jump);
    line(text, "fll_fast_lag_s        = %.3g", typical_fll_fast_lag_s);
    line(text, "fll_lag_s             = %.3g", fll_lag_s(*corner));
    line(text, "fll_delay_s           = %.3g", typical_fll_delay_s);
    line(text, "fll_start_s           = 3e-6");
    line(text, "pushing_open_per_v    = %.4g", 0.01 / (0.01 * corner->vdd_v));
    line(text, "fll_residue_per_v     = %.4g", corner->residue_ppm * 1e-6 / (0.01 * corner->vdd_v));
    line(text, "%s", "");

    line(text, "# Noise");
    line(text, "ring_period_jitter_s        = 0.5e-12");
    line(text, "ring_flicker_corner_hz      = 1e6");
    line(text, "fll_phase_noise_dbc_hz_1mhz = %.1f", corner->fll_noise_dbc);
    line(text, "%s", "");

    line(text, "# Detector and reference");
    line(text, "bbpfd_offset_s = 0");
    line(text, "bbpfd_sigma_s  = 1e-12");
    line(text, "ref_jitter_s   = 1e-12");
    return text;
}

}  // namespace model
