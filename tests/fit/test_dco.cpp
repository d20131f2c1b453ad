// ------------------------------------------------------------------------
// test_dco.cpp  Tests of the DCO schedule, bit weights and step response
// ------------------------------------------------------------------------

#include "dco.h"
#include "edges.h"
#include "harness.h"
#include "signals.h"

#include <cmath>
#include <fstream>
#include <string>
#include <sstream>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

fit::Schedule four_segments()
{
    fit::Schedule schedule;
    schedule.frequency_low_hz  = 400e6;
    schedule.frequency_high_hz = 900e6;
    schedule.segments = {
        {"base", 0, 300 * ns, {2, 255, 0}, 3, 1.2},
        {"fine8", 300 * ns, 700 * ns, {2, 511, 0}, 3, 1.2},
        {"coarse0", 700 * ns, 1100 * ns, {3, 255, 0}, 3, 1.2},
        {"supply", 1100 * ns, 1700 * ns, {3, 255, 0}, 3, 1.26},
    };
    return schedule;
}

// Output periods of the four segments; the supply step raises the
// frequency by 0.004 per volt.
const double settled[4] = {1.25 * ns, 1.45 * ns, 1.44 * ns, 1.44 * ns * (1 - 0.004 * 0.06)};

// tap8 period after first-order frequency steps of `lag` at each segment
// start, each delayed by `delay`
double tap_period(double t, double lag, double delay)
{
    const double starts[4] = {0, 300 * ns, 700 * ns, 1100 * ns};
    double frequency = 1 / (8 * settled[0]);
    for (int k = 1; k < 4; ++k) {
        const double since = t - starts[k] - delay;
        if (since > 0)
            frequency += (1 / (8 * settled[k]) - 1 / (8 * settled[k - 1])) * (1 - std::exp(-since / lag));
    }
    return 1 / frequency;
}

fit::Table dco_table(double lag, double delay, double stop_s, double control)
{
    const std::vector<double> edges =
        signals::edges_of([=](double t) { return tap_period(t, lag, delay); }, 0, stop_s, 1 * ps);
    fit::Table table = signals::clock_table(edges, 30 * ps, 5 * ps, stop_s, "v(tap8)");
    signals::add_column(table, "v(vctl)", [=](double) { return control; });
    return table;
}

// Share of a code step reached at t: after the dead time a share `jump`
// arrives with the fast lag (at once for 0) and the rest with `lag`
double step_share(double t, double step, double delay, double jump, double fast, double lag)
{
    const double since = t - step - delay;
    if (since <= 0)
        return 0.0;
    const double quick = fast > 0 ? std::exp(-since / fast) : 0.0;
    return 1 - jump * quick - (1 - jump) * std::exp(-since / lag);
}

// Output period at that share of a step from `before` to `after`
double step_period(double share, double before, double after)
{
    return 1 / (1 / before + (1 / after - 1 / before) * share);
}

}  // namespace

// ------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------

TEST_CASE(first_order_step_gives_its_lag_and_delay)
{
    const double lag = 30 * ns, delay = 5 * ns, step = 100 * ns;
    auto period = [=](double t) {
        return step_period(step_share(t, step, delay, 0, 0, lag), 10 * ns, 11 * ns);
    };
    const std::vector<double> edges = signals::edges_of(period, 0, 400 * ns, 1 * ps);
    const fit::StepResponse response = fit::fit_step(edges, step, 400 * ns, 10 * ns, 11 * ns);
    CHECK_NEAR(response.lag_s, lag, 0.03 * lag);
    CHECK_NEAR(response.delay_s, delay, 1.5 * ns);
    CHECK(response.overshoot < 0.01);
}

// Jump of 0.28 and lag of 127 ns after 6 ns of dead time, on a step of
// 205 ps in a 10 ns tap8 period, with every edge moved by 1 ps rms of noise
// from a fixed seed. Over 20 seeds the fit stayed within 1.0 ns, 0.011 and
// 1.0 ns of the dead time, jump and lag.
TEST_CASE(jump_and_lag_recovered_through_noise)
{
    const double lag = 127 * ns, delay = 6 * ns, jump = 0.28, step = 100 * ns;
    const double before = 10 * ns, after = 10.205 * ns;
    auto period = [=](double t) {
        return step_period(step_share(t, step, delay, jump, 0, lag), before, after);
    };
    std::vector<double> edges = signals::edges_of(period, 0, 700 * ns, 1 * ps);

    const fit::StepResponse clean = fit::fit_step(edges, step, 700 * ns, before, after);
    CHECK_NEAR(clean.delay_s, delay, 0.05 * ns);
    CHECK_NEAR(clean.jump, jump, 0.001);
    CHECK_NEAR(clean.lag_s, lag, 0.2 * ns);
    CHECK(clean.residual < 1e-3);

    signals::jitter(edges, 1 * ps, 7);
    const fit::StepResponse noisy = fit::fit_step(edges, step, 700 * ns, before, after);
    CHECK_NEAR(noisy.delay_s, delay, 2 * ns);
    CHECK_NEAR(noisy.jump, jump, 0.02);
    CHECK_NEAR(noisy.lag_s, lag, 0.03 * lag);
    CHECK(noisy.residual < 0.01 && noisy.worst < fit::step_residual_bound);
}

// A segment that ends 300 ns after the step, 2.4 lags, stops about 8% of the
// step short of the settled value. The fit takes its own settled level, so
// the lag and jump stay unbiased and the shortfall is given.
TEST_CASE(short_segment_gives_its_settled_level)
{
    const double lag = 127 * ns, delay = 6 * ns, jump = 0.28, step = 100 * ns, end = 400 * ns;
    const double before = 10 * ns, after = 10.205 * ns;
    auto share  = [=](double t) { return step_share(t, step, delay, jump, 0, lag); };
    auto period = [=](double t) { return step_period(share(t), before, after); };
    const std::vector<double> edges = signals::edges_of(period, 0, end, 1 * ps);
    const double window = fit::period_before(edges, end, 4);

    const fit::StepResponse response = fit::fit_step(edges, step, end, before, window);
    const double expected = (1 / after - 1 / before) / (1 / window - 1 / before);
    CHECK_NEAR(expected, 1.0 / share(end - 20 * ns), 0.01);
    CHECK_NEAR(response.settled, expected, 0.002);
    CHECK_NEAR(response.lag_s, lag, 0.01 * lag);
    CHECK_NEAR(response.jump, jump, 0.005);
    CHECK_NEAR(response.delay_s, delay, 0.2 * ns);
}

// Jump of 0.75 with a fast lag of 15 ns and the rest with 90 ns after 6 ns
// of dead time, on a step of 205 ps in a 10 ns tap8 period, clean and with
// every edge moved by 1 ps rms of noise from a fixed seed
TEST_CASE(two_lag_step_recovered_through_noise)
{
    const double delay = 6 * ns, jump = 0.75, fast = 15 * ns, lag = 90 * ns, step = 100 * ns;
    const double before = 10 * ns, after = 10.205 * ns;
    auto period = [=](double t) {
        return step_period(step_share(t, step, delay, jump, fast, lag), before, after);
    };
    std::vector<double> edges = signals::edges_of(period, 0, 700 * ns, 1 * ps);

    const fit::StepResponse clean = fit::fit_step(edges, step, 700 * ns, before, after);
    CHECK_NEAR(clean.delay_s, delay, 0.2 * ns);
    CHECK_NEAR(clean.jump, jump, 0.005);
    CHECK_NEAR(clean.fast_lag_s, fast, 0.3 * ns);
    CHECK_NEAR(clean.lag_s, lag, 1 * ns);
    CHECK(clean.residual < 1e-3);

    signals::jitter(edges, 1 * ps, 7);
    const fit::StepResponse noisy = fit::fit_step(edges, step, 700 * ns, before, after);
    CHECK_NEAR(noisy.delay_s, delay, 2 * ns);
    CHECK_NEAR(noisy.jump, jump, 0.03);
    CHECK_NEAR(noisy.fast_lag_s, fast, 3 * ns);
    CHECK_NEAR(noisy.lag_s, lag, 0.1 * lag);
    CHECK(noisy.residual < 0.01 && noisy.worst < fit::step_residual_bound);
}

// A step that overshoots by 30% and creeps back with 200 ns would need a
// jump beyond 1, so it is refused
TEST_CASE(overshoot_with_slow_return_is_a_poor_fit)
{
    const double step = 100 * ns, before = 10 * ns, after = 10.205 * ns;
    auto period = [=](double t) {
        const double since = t - step;
        const double share =
            since > 0 ? 1 - 1.3 * std::exp(-since / (10 * ns)) + 0.3 * std::exp(-since / (200 * ns)) : 0.0;
        return 1 / (1 / before + (1 / after - 1 / before) * share);
    };
    const std::vector<double> edges = signals::edges_of(period, 0, 700 * ns, 1 * ps);
    std::string message;
    try {
        fit::fit_step(edges, step, 700 * ns, before, after);
    } catch (const fit::PoorStepFit& error) {
        message = error.what();
    }
    CHECK(harness::contains(message, "poor step fit"));
}

// A ringing step, 40% overshoot at 10 MHz, is refused as well
TEST_CASE(ringing_step_is_a_poor_fit)
{
    const double step = 100 * ns, before = 10 * ns, after = 10.205 * ns;
    auto period = [=](double t) {
        const double since = t - step;
        const double share =
            since > 0 ? 1 - std::exp(-since / (35 * ns)) * std::cos(2 * M_PI * 10e6 * since) : 0.0;
        return 1 / (1 / before + (1 / after - 1 / before) * share);
    };
    const std::vector<double> edges = signals::edges_of(period, 0, 700 * ns, 1 * ps);
    CHECK_THROWS_AS(fit::fit_step(edges, step, 700 * ns, before, after), fit::PoorStepFit);
}

TEST_CASE(step_without_change_fails)
{
    const std::vector<double> edges = signals::edges_of([](double) { return 10 * ns; }, 0, 200 * ns, 1 * ps);
    CHECK_THROWS(fit::fit_step(edges, 50 * ns, 200 * ns, 10 * ns, 10 * ns));
}

// ------------------------------------------------------------------------
// Bit weights
// ------------------------------------------------------------------------

TEST_CASE(bit_weights_from_settled_segments)
{
    const fit::DcoFit result = fit::fit_dco(four_segments(), dco_table(20 * ns, 3 * ns, 1700 * ns, 0.6),
                                            "v(tap8)", "v(vctl)", 0.6, fit::SettleRule{});
    CHECK(result.fine_measured[8] && !result.fine_measured[0]);
    CHECK_NEAR(result.fine_bit_s[8], 0.2 * ns, 0.1 * ps);
    CHECK_NEAR(result.fine_bit_s[0], 0.2 * ns / 256, 0.001 * ps);
    CHECK_NEAR(result.dsm_s, result.fine_bit_s[0], 1e-18);
    CHECK_NEAR(result.coarse_bit_s[0], 0.19 * ns, 0.1 * ps);
    CHECK_NEAR(result.coarse_bit_s[4], 16 * 0.19 * ns, 1 * ps);

    // the base (coarse 2, fine 255) holds coarse bit 1 and fine bits 0 to 7,
    // which the base period takes off
    CHECK_NEAR(result.period_base_s, 1.25 * ns - 2 * 0.19 * ns - 255 * 0.2 * ns / 256, 0.3 * ps);
    CHECK_NEAR(result.residue_per_v, 0.004, 2e-4);
    CHECK_NEAR(result.step.lag_s, 20 * ns, 1 * ns);
    CHECK_NEAR(result.step.delay_s, 3 * ns, 1.5 * ns);
}

// Base and fine bit 8 alone: weights and step, no residue, and a four-period
// window still refuses a segment that has not settled
TEST_CASE(two_segments_without_supply)
{
    fit::Schedule schedule = four_segments();
    schedule.segments.resize(2);
    fit::SettleRule rule;
    rule.window_cycles = 4;
    rule.tolerance     = 0.0075;
    const fit::DcoFit result =
        fit::fit_dco(schedule, dco_table(20 * ns, 3 * ns, 700 * ns, 0.6), "v(tap8)", "v(vctl)", 0.6, rule);
    CHECK(!result.residue_measured && result.bits_run && !result.step_refused);
    CHECK_NEAR(result.fine_bit_s[8], 0.2 * ns, 0.1 * ps);
    CHECK(result.coarse_from_design);
    CHECK_NEAR(result.coarse_bit_s[1], 2 * 240 * 0.2 * ns / 256, 0.1 * ps);
    CHECK_NEAR(result.step.lag_s, 20 * ns, 1 * ns);
    CHECK_THROWS(fit::fit_dco(schedule, dco_table(200 * ns, 3 * ns, 700 * ns, 0.6), "v(tap8)", "v(vctl)",
                              0.6, rule));
}

// A ringing step in the schedule is returned with its best values, refused
TEST_CASE(ringing_step_in_schedule_is_refused)
{
    fit::Schedule schedule = four_segments();
    schedule.segments.resize(2);
    auto period = [](double t) {
        const double since = t - 300 * ns;
        const double share =
            since > 0 ? 1 - std::exp(-since / (35 * ns)) * std::cos(2 * M_PI * 10e6 * since) : 0.0;
        return 8 * step_period(share, settled[0], settled[1]);
    };
    const std::vector<double> edges = signals::edges_of(period, 0, 700 * ns, 1 * ps);
    fit::Table table = signals::clock_table(edges, 30 * ps, 5 * ps, 700 * ns, "v(tap8)");
    signals::add_column(table, "v(vctl)", [](double) { return 0.6; });
    const fit::DcoFit result = fit::fit_dco(schedule, table, "v(tap8)", "v(vctl)", 0.6, fit::SettleRule{});
    CHECK(result.step_refused);
    CHECK(result.step.worst > fit::step_residual_bound);
}

TEST_CASE(unsettled_segment_fails)
{
    CHECK_THROWS(fit::fit_dco(four_segments(), dco_table(150 * ns, 3 * ns, 1700 * ns, 0.6), "v(tap8)",
                              "v(vctl)", 0.6, fit::SettleRule{}));
}

// Kept, an unsettled segment refuses the fit and is named
TEST_CASE(unsettled_segment_refuses_when_kept)
{
    fit::SettleRule rule;
    rule.keep_unsettled = true;
    const fit::DcoFit result = fit::fit_dco(four_segments(), dco_table(150 * ns, 3 * ns, 1700 * ns, 0.6),
                                            "v(tap8)", "v(vctl)", 0.6, rule);
    CHECK(result.step_refused);
    CHECK(result.unsettled == "fine8");
    const fit::DcoFit settled = fit::fit_dco(four_segments(), dco_table(20 * ns, 3 * ns, 1700 * ns, 0.6),
                                             "v(tap8)", "v(vctl)", 0.6, rule);
    CHECK(!settled.step_refused && settled.unsettled.empty());
}

TEST_CASE(stopped_oscillator_fails)
{
    CHECK_THROWS(fit::fit_dco(four_segments(), dco_table(20 * ns, 3 * ns, 420 * ns, 0.6), "v(tap8)",
                              "v(vctl)", 0.6, fit::SettleRule{}));
}

TEST_CASE(control_at_a_rail_fails)
{
    CHECK_THROWS(fit::fit_dco(four_segments(), dco_table(20 * ns, 3 * ns, 1700 * ns, 0.01), "v(tap8)",
                              "v(vctl)", 0.6, fit::SettleRule{}));
}

// ------------------------------------------------------------------------
// Schedule
// ------------------------------------------------------------------------

TEST_CASE(plan_keeps_the_toggled_bits_clear_in_the_base)
{
    fit::PlanOptions options;
    options.bits = {"fine8", "coarse0"};
    const fit::Schedule schedule =
        fit::plan_schedule(fit::CoreDesign{}, fit::CornerScale{3200, 1.0}, 1.2, options);
    CHECK(schedule.segments.size() == 4);
    const fit::Code base = schedule.segments[0].code;
    CHECK((base.coarse & 1) == 0 && base.fine < 256);
    const double f = fit::predicted_frequency_hz(fit::CoreDesign{}, fit::CornerScale{3200, 1.0}, base);
    CHECK_NEAR(f, 800e6, 5e6);
    CHECK(schedule.segments[1].code.fine == (base.fine | 256));
    CHECK(schedule.segments[2].code.coarse == (base.coarse | 1));
    CHECK(schedule.segments[3].label == "supply");
    CHECK_NEAR(schedule.segments[3].vdd_v, 1.26, 1e-12);
}

// 8/(3.2 kohm x 3.5 pF) at coarse 2 and fine 252
TEST_CASE(prediction_leaves_the_reservoir_term_out)
{
    const double f = fit::predicted_frequency_hz(fit::CoreDesign{}, fit::CornerScale{3200, 1.0}, {2, 252, 0});
    CHECK_NEAR(f, 8.0 / (3200 * (1.67e-12 + 1.2e-12 + 252 * 2.5e-15)), 1e3);
    const double slow = fit::predicted_frequency_hz(fit::CoreDesign{}, fit::CornerScale{3200, 1.1}, {2, 252, 0});
    CHECK_NEAR(f / slow, 1.1, 1e-9);
}

TEST_CASE(plan_without_supply_ends_on_the_last_bit)
{
    fit::PlanOptions options;
    options.bits     = {"fine8"};
    options.supply_s = 0.0;
    const fit::Schedule schedule =
        fit::plan_schedule(fit::CoreDesign{}, fit::CornerScale{3200, 1.0}, 1.2, options);
    CHECK(schedule.segments.size() == 2);
    CHECK(schedule.segments[1].label == "fine8");
}

TEST_CASE(schedule_survives_its_file)
{
    const std::string path = harness::scratch_folder() + "/schedule.txt";
    {
        std::ofstream out(path);
        fit::write_schedule(out, four_segments());
    }
    const fit::Schedule back = fit::read_schedule(path);
    CHECK(back.segments.size() == 4);
    CHECK(back.segments[2].label == "coarse0" && back.segments[2].code.coarse == 3);
    CHECK_NEAR(back.segments[3].vdd_v, 1.26, 1e-12);
}

TEST_CASE(sources_step_each_line_at_its_segment)
{
    std::ostringstream out;
    fit::write_sources(out, four_segments(), 1.2);
    const std::string text = out.str();
    CHECK(text.find("vfine8s fine8s 0 pwl(0 0 3e-07 0 3.0003e-07 1.2 7e-07 1.2 7.0003e-07 0)") !=
          std::string::npos);
    CHECK(text.find("vdd vdd 0 pwl(0 1.2 1.1e-06 1.2 1.10003e-06 1.26)") != std::string::npos);
}

// The residue keeps its sign for a step down: a supply 0.06 V low that
// lowers the frequency by 0.004 per volt, and one that raises it
TEST_CASE(supply_step_down_gives_the_residue_and_its_sign)
{
    for (double residue : {0.004, -0.02}) {
        fit::Schedule schedule = four_segments();
        schedule.segments.erase(schedule.segments.begin() + 2);
        schedule.segments[2].start_s = 700 * ns;
        schedule.segments[2].end_s   = 1300 * ns;
        schedule.segments[2].code    = schedule.segments[1].code;
        schedule.segments[2].vdd_v   = 1.14;
        const double periods[3] = {settled[0], settled[1], settled[1] / (1 - residue * 0.06)};
        auto period = [&](double t) {
            const double starts[3] = {0, 300 * ns, 700 * ns};
            double frequency = 1 / (8 * periods[0]);
            for (int k = 1; k < 3; ++k)
                if (t > starts[k])
                    frequency += (1 / (8 * periods[k]) - 1 / (8 * periods[k - 1])) *
                                 (1 - std::exp(-(t - starts[k]) / (20 * ns)));
            return 1 / frequency;
        };
        const std::vector<double> edges = signals::edges_of(period, 0, 1300 * ns, 1 * ps);
        fit::Table table = signals::clock_table(edges, 30 * ps, 5 * ps, 1300 * ns, "v(tap8)");
        signals::add_column(table, "v(vctl)", [](double) { return 0.6; });
        const fit::DcoFit result = fit::fit_dco(schedule, table, "v(tap8)", "v(vctl)", 0.6, fit::SettleRule{});
        CHECK(result.residue_measured);
        CHECK_NEAR(result.residue_per_v, residue, 0.05 * std::fabs(residue));
    }
}

// The bench's 16-LSB step: fine bit 4 toggled up from a base with it clear,
// then the supply 5% down with that code frozen
TEST_CASE(plan_of_a_fine_step_and_a_supply_step_down)
{
    fit::PlanOptions options;
    options.bits        = {"fine4"};
    options.supply_s    = 380e-9;
    options.supply_step = -0.05;
    const fit::Schedule schedule =
        fit::plan_schedule(fit::CoreDesign{}, fit::CornerScale{3200, 1.0}, 1.2, options);
    CHECK(schedule.segments.size() == 3);
    const fit::Code base = schedule.segments[0].code;
    CHECK((base.fine & 16) == 0);
    CHECK(schedule.segments[1].code.fine == base.fine + 16);
    CHECK(schedule.segments[2].code.fine == base.fine + 16);
    CHECK_NEAR(schedule.segments[2].vdd_v, 1.14, 1e-12);
}

// A 60 ns lag in series with a 10 ns pole after 5 ns of dead time is the
// two-lag shape with a jump of -10/(60 - 10) = -0.2, taken within the bound
TEST_CASE(lag_in_series_with_a_fast_pole)
{
    const double lag = 60 * ns, fast = 10 * ns, delay = 5 * ns, step = 100 * ns;
    auto period = [=](double t) {
        const double since = t - step - delay;
        const double share =
            since > 0 ? 1 - (lag * std::exp(-since / lag) - fast * std::exp(-since / fast)) / (lag - fast) : 0.0;
        return step_period(share, 10 * ns, 10.1 * ns);
    };
    const std::vector<double> edges = signals::edges_of(period, 0, 600 * ns, 1 * ps);
    const fit::StepResponse response = fit::fit_step(edges, step, 600 * ns, 10 * ns, 10.1 * ns);
    CHECK_NEAR(response.lag_s, lag, 0.05 * lag);
    CHECK(response.jump < -0.1);
    CHECK(response.worst < 0.01);
}
