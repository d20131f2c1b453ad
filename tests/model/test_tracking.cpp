// ------------------------------------------------------------------------
// test_tracking.cpp  FLL crossover, DCO walk and tracking gains
// ------------------------------------------------------------------------

#include "harness.h"
#include "params.h"
#include "tracking.h"

#include <cmath>

using namespace model;

namespace {

Params design_tt()
{
    return load_params(harness::case_folder() + "/design_tt.params");
}

}  // namespace

// One lag alone rises 10 to 90% in lag ln 9
TEST_CASE(tracking_crossover_of_one_lag)
{
    Params p = design_tt();
    p.fll_jump  = 0.0;
    p.fll_lag_s = 100e-9;
    CHECK_NEAR(fll_crossover_hz(p), 0.35 / (100e-9 * std::log(9.0)), 1e3);
}

// A jump at once passes all FLL noise: white frequency noise of one-sided
// density S_y walks S_y tau / 2, less the part above half the DCO frequency
TEST_CASE(tracking_walk_of_unfiltered_noise)
{
    Params p = design_tt();
    p.fll_jump       = 1.0;
    p.fll_fast_lag_s = 0.0;
    double tau     = 1.0 / p.ref_hz;
    double top     = 0.5 * 16 * p.ref_hz;
    double density = 2.0 * std::pow(10.0, p.fll_phase_noise_dbc_hz_1mhz / 10.0) * 1e12 / (800e6 * 800e6);
    double expected = std::sqrt(density * (0.5 * tau - 0.5 / (M_PI * M_PI * top)));
    CHECK_NEAR(reference_walk_s(p, 16), expected, 0.02 * expected);
}

// Louder noise walks further, by the square root of the power
TEST_CASE(tracking_walk_scales_with_noise)
{
    Params p = design_tt();
    double quiet = reference_walk_s(p, 16);
    p.fll_phase_noise_dbc_hz_1mhz += 6.0;
    CHECK_NEAR(reference_walk_s(p, 16) / quiet, std::pow(10.0, 0.3), 0.01);
}

// One kp count at coarse 2: 1416 / 2^20 LSB times the fine step's share of
// the 1.25 ns period, over one reference period
TEST_CASE(tracking_kp_count_at_typical_band)
{
    Params p = design_tt();
    int coarse = -1;
    double unit = kp_step_s(p, 16, &coarse);
    CHECK(coarse == 2);
    CHECK_NEAR(unit, 1416.0 / 1048576.0 * p.period_fine_bit_s[0] / 1.25e-9 / 50e6, 1e-17);
}

// kp is the walk in counts, K_I a 128th of K_P
TEST_CASE(tracking_gains_follow_the_walk)
{
    Params p = design_tt();
    TrackingGains gains = tracking_gains(p);
    CHECK(gains.kp == static_cast<int>(std::lround(gains.walk_s / kp_step_s(p, 16))));
    CHECK(gains.ki == gains.kp / 2);
    CHECK_NEAR(gains.step_s, gains.walk_s, 0.5 * kp_step_s(p, 16));
    p.fll_phase_noise_dbc_hz_1mhz += 6.0;
    CHECK(tracking_gains(p).kp > gains.kp);
}
