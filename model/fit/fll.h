// ------------------------------------------------------------------------
// fll.h  Phase noise of the FLL's own current reference
// ------------------------------------------------------------------------

#pragma once

namespace fit {

struct FllNoise {
    double input_current_a;         // I_IN = ratio V_R / R0, the R_u branch
    double paper_dbc_hz;            // the paper's expression
    double measured_dbc_hz;         // the same with the .noise current density
};

// L(f) = alpha^2 f_out^2 (4kT gamma + 4kT) / (I_IN V_R f^2), from "A 2.5ps
// 0.8-to-3.2GHz Bang-Bang Phase- and Frequency-Detector-Based All-Digital
// PLL with Noise Self-Adjustment" (ISSCC 2017, paper 8.4), the FLL noise
// of its Fig. 8.4.1. The measured figure takes S_I, the noise current that
// the integrator sees, as fractional frequency noise S_I / I_IN^2, so
// L(f) = f_out^2 S_I / (2 I_IN^2 f^2) with no division ratio. R0 is the
// resistance of the law f = 8/(R0 C); the R_u branch and the mirror copy
// carry mirror_ratio of M1's current, and I_IN is that branch's current.
FllNoise fll_noise(double v_r, double unit_resistor_ohm, double mirror_ratio, int units, double output_hz,
                   double offset_hz, double temperature_c, double gamma,
                   double current_density_a2_per_hz);

}  // namespace fit
