// ------------------------------------------------------------------------
// test_dco.cpp  Oscillator phase, FLL step and supply pushing
// ------------------------------------------------------------------------

#include "dco.h"
#include "harness.h"

#include <cmath>

using namespace model;

namespace {

Params design()
{
    return load_params(harness::case_folder() + "/design_tt.params");
}

// Started, then settled far beyond the start's own lag
void settle(Dco& dco, const DcoCode& code, const Params& p)
{
    dco.apply_code(code);
    dco.enable();
    dco.advance_to(p.fll_start_s);
    dco.finish_start();
    dco.advance_to(p.fll_start_s + 40 * p.fll_lag_s);
}

}  // namespace

// Coarse 2, fine 247 (bits 0 to 2 and 4 to 7), m = 2, typed from the file
TEST_CASE(dco_noiseless_phase_after_known_time)
{
    Params p = design();
    Random random(1);
    Dco dco(p, random, false);
    DcoCode code{2, 247, 0, 3};
    settle(dco, code, p);

    double period = 6.66253e-10 + 3.85205e-10 + 8.02511e-13 + 1.60502e-12 + 3.21004e-12
                  + 1.28402e-11 + 2.56804e-11 + 5.13607e-11 + 1.02721e-10;
    CHECK_NEAR(dco.settled_period_s(code), period, 1e-24);

    double start = dco.time_s();
    double phase = dco.phase_cycles();
    dco.advance_to(start + 1e-6);
    CHECK_NEAR(dco.phase_cycles() - phase, 1e-6 / period, 1e-6);
    CHECK_NEAR(dco.time_of_phase(dco.phase_cycles() + 800.0), start + 1e-6 + 800.0 * period,
               1e-16);
}

TEST_CASE(dco_fll_step_follows_exponential)
{
    Params p = design();
    p.fll_jump = 0.0;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode before{2, 200, 0, 3};
    DcoCode after{2, 300, 0, 3};
    settle(dco, before, p);

    double f_before = 1.0 / dco.settled_period_s(before);
    double f_after  = 1.0 / dco.settled_period_s(after);
    double start    = dco.time_s();
    double phase    = dco.phase_cycles();
    dco.apply_code(after);

    for (double t : {1e-9, 10e-9, 35e-9, 100e-9, 300e-9}) {
        dco.advance_to(start + t);
        double expected = f_after + (f_before - f_after) * std::exp(-t / p.fll_lag_s);
        CHECK_NEAR(dco.frequency_hz() / expected, 1.0, 1e-12);
    }

    // Cycles over the step are the integral of that exponential
    double t = 300e-9;
    double cycles = f_after * t + (f_before - f_after) * p.fll_lag_s * (1.0 - std::exp(-t / p.fll_lag_s));
    CHECK_NEAR(dco.phase_cycles() - phase, cycles, 1e-7);

    // One lag takes 63.2% of the step, for either direction
    CHECK(f_after < f_before);
}

// Jump of 0.28 and lag of 127 ns, typed here rather than read, against
// f(t) = f1 + (f0 - f1) (1 - J) exp(-t / tau) and its integral
TEST_CASE(dco_fll_step_with_jump)
{
    Params p = design();
    p.fll_jump       = 0.28;
    p.fll_fast_lag_s = 0.0;
    p.fll_lag_s      = 127e-9;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode before{2, 247, 0, 3};
    DcoCode after{2, 279, 0, 3};
    settle(dco, before, p);

    double f_before = 1.0 / dco.settled_period_s(before);
    double f_after  = 1.0 / dco.settled_period_s(after);
    double start    = dco.time_s();
    double phase    = dco.phase_cycles();
    dco.apply_code(after);
    CHECK_NEAR((dco.frequency_hz() - f_before) / (f_after - f_before), 0.28, 1e-9);

    const double times[]  = {1e-12, 20e-9, 127e-9, 400e-9};
    const double shares[] = {0.2800, 0.3849, 0.7351, 0.9691};
    for (int i = 0; i < 4; i++) {
        dco.advance_to(start + times[i]);
        double expected = f_after + (f_before - f_after) * 0.72 * std::exp(-times[i] / 127e-9);
        CHECK_NEAR(dco.frequency_hz() / expected, 1.0, 1e-12);
        CHECK_NEAR((dco.frequency_hz() - f_before) / (f_after - f_before), shares[i], 1e-4);
    }
    double t = 400e-9;
    double cycles = f_after * t + (f_before - f_after) * 0.72 * 127e-9 * (1.0 - std::exp(-t / 127e-9));
    CHECK_NEAR(dco.phase_cycles() - phase, cycles, 1e-7);

    // A second step before the first has settled adds its own jump
    DcoCode back = before;
    double f_now = dco.frequency_hz();
    dco.apply_code(back);
    CHECK_NEAR(dco.frequency_hz() - f_now, 0.28 * (f_before - f_after), 1e-3);
}

// Jump of 0.75 with a fast lag of 15 ns and the rest with 90 ns, typed
// here, against f(t) = f1 + (f0 - f1) (J exp(-t / tau_fast) + (1 - J)
// exp(-t / tau)) and its integral
TEST_CASE(dco_fll_step_with_two_lags)
{
    Params p = design();
    p.fll_jump       = 0.75;
    p.fll_fast_lag_s = 15e-9;
    p.fll_lag_s      = 90e-9;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode before{2, 247, 0, 3};
    DcoCode after{2, 279, 0, 3};
    settle(dco, before, p);

    double f_before = 1.0 / dco.settled_period_s(before);
    double f_after  = 1.0 / dco.settled_period_s(after);
    double start    = dco.time_s();
    double phase    = dco.phase_cycles();
    dco.apply_code(after);
    CHECK_NEAR(dco.frequency_hz() / f_before, 1.0, 1e-12);

    auto remaining = [](double t) { return 0.75 * std::exp(-t / 15e-9) + 0.25 * std::exp(-t / 90e-9); };
    const double times[]  = {1e-12, 15e-9, 90e-9, 300e-9};
    const double shares[] = {0.0001, 0.5125, 0.9062, 0.9911};
    for (int i = 0; i < 4; i++) {
        dco.advance_to(start + times[i]);
        double expected = f_after + (f_before - f_after) * remaining(times[i]);
        CHECK_NEAR(dco.frequency_hz() / expected, 1.0, 1e-12);
        CHECK_NEAR((dco.frequency_hz() - f_before) / (f_after - f_before), shares[i], 1e-4);
    }
    double t = 300e-9;
    double cycles = f_after * t + (f_before - f_after)
                  * (0.75 * 15e-9 * (1.0 - std::exp(-t / 15e-9)) + 0.25 * 90e-9 * (1.0 - std::exp(-t / 90e-9)));
    CHECK_NEAR(dco.phase_cycles() - phase, cycles, 1e-7);

    // A second step 10 ns later superposes on the first
    dco.apply_code(before);
    double second = dco.time_s();
    dco.advance_to(second + 10e-9);
    double expected = f_before + (f_after - f_before) * remaining(10e-9)
                    + (f_before - f_after) * remaining(second + 10e-9 - start);
    CHECK_NEAR(dco.frequency_hz() / expected, 1.0, 1e-12);
}

TEST_CASE(dco_supply_pushing_open_then_residue)
{
    Params p = design();
    p.fll_fast_lag_s = 0.0;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode code{2, 247, 0, 3};
    settle(dco, code, p);

    double f0    = dco.frequency_hz();
    double start = dco.time_s();
    dco.supply().add_step(start, 0.012);

    // The proportional path takes its share of the pushing at once
    dco.advance_to(start + 1e-12);
    double open = p.pushing_open_per_v - (p.pushing_open_per_v - p.fll_residue_per_v) * p.fll_jump;
    CHECK_NEAR(dco.frequency_hz() / f0 - 1.0, open * 0.012, 1e-6);
    dco.advance_to(start + 40 * p.fll_lag_s);
    CHECK_NEAR(dco.frequency_hz() / f0 - 1.0, p.fll_residue_per_v * 0.012, 1e-9);
}

// With a fast lag the pushing is corrected through both lags,
// P v - (P - R) v (J (1 - exp(-t / tau_fast)) + (1 - J) (1 - exp(-t / tau)))
TEST_CASE(dco_supply_pushing_through_two_lags)
{
    Params p = design();
    p.fll_jump       = 0.75;
    p.fll_fast_lag_s = 15e-9;
    p.fll_lag_s      = 90e-9;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode code{2, 247, 0, 3};
    settle(dco, code, p);

    double f0    = dco.frequency_hz();
    double start = dco.time_s();
    dco.supply().add_step(start, 0.012);
    double corrected_share = p.pushing_open_per_v - p.fll_residue_per_v;
    for (double t : {1e-12, 15e-9, 90e-9, 900e-9}) {
        dco.advance_to(start + t);
        double corrected = 0.75 * (1.0 - std::exp(-t / 15e-9)) + 0.25 * (1.0 - std::exp(-t / 90e-9));
        double expected  = (p.pushing_open_per_v - corrected_share * corrected) * 0.012;
        CHECK_NEAR(dco.frequency_hz() / f0 - 1.0, expected, 1e-9);
    }
}

TEST_CASE(dco_trim_ratio_scales_period)
{
    Params p = design();
    p.trim_ratio_s_per_s[0] = 1.004;
    p.trim_ratio_s_per_s[3] = 0.997;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode two{2, 247, 0, 0b0011};
    DcoCode one{2, 247, 0, 0b0100};
    DcoCode four{2, 247, 0, 0b1111};
    CHECK_NEAR(dco.settled_period_s(one) / dco.settled_period_s(two), 1.004, 1e-12);
    CHECK_NEAR(dco.settled_period_s(four) / dco.settled_period_s(two), 0.997, 1e-12);
}

// White ring noise of 0.5 ps a period, FLL and flicker removed: the period
// spread over many cycles well above the FLL's bandwidth
TEST_CASE(dco_ring_period_jitter)
{
    Params p = design();
    p.ring_flicker_corner_hz      = 0.0;
    p.fll_phase_noise_dbc_hz_1mhz = -300.0;
    p.fll_lag_s                   = 1e-3;
    p.fll_jump                    = 0.0;
    Random random(3);
    Dco dco(p, random, true);
    DcoCode code{2, 247, 0, 3};
    settle(dco, code, p);

    double sum = 0.0, square = 0.0;
    int count = 20000;
    double last = dco.time_of_phase(std::ceil(dco.phase_cycles()));
    dco.advance_to(last);
    dco.next_cycle();
    for (int i = 0; i < count; i++) {
        double next = dco.time_of_phase(dco.phase_cycles() + 1.0);
        dco.advance_to(next);
        dco.next_cycle();
        sum += next - last;
        square += (next - last) * (next - last);
        last = next;
    }
    double mean = sum / count;
    CHECK_NEAR(std::sqrt(square / count - mean * mean), 0.5e-12, 0.03e-12);
}

// A 60 ns lag in series with a 10 ns pole: jump -0.2 with its fast lag.
// The step starts with zero slope and is 0.0173 and 0.5590 of the way at
// 5 and 60 ns.
TEST_CASE(dco_fll_step_through_a_series_pole)
{
    Params p = design();
    p.fll_jump       = -0.2;
    p.fll_fast_lag_s = 10e-9;
    p.fll_lag_s      = 60e-9;
    p.fll_delay_s    = 0.0;
    Random random(1);
    Dco dco(p, random, false);
    DcoCode before{2, 247, 0, 3};
    DcoCode after{2, 263, 0, 3};
    settle(dco, before, p);

    double f_before = 1.0 / dco.settled_period_s(before);
    double f_after  = 1.0 / dco.settled_period_s(after);
    double start    = dco.time_s();
    dco.apply_code(after);
    const double times[]  = {5e-9, 60e-9};
    const double shares[] = {0.0173, 0.5590};
    for (int i = 0; i < 2; i++) {
        dco.advance_to(start + times[i]);
        CHECK_NEAR((dco.frequency_hz() - f_before) / (f_after - f_before), shares[i], 2e-4);
    }
}
