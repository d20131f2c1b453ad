// ------------------------------------------------------------------------
// test_core.cpp  Tests of the core bench's zero crossing and figures
// ------------------------------------------------------------------------

#include "cli.h"
#include "core.h"
#include "harness.h"
#include "signals.h"

#include <algorithm>
#include <cmath>
#include <sstream>

using harness::contains;
using harness::Result;
using harness::run;
using signals::Signal;

namespace {

constexpr double ns  = 1e-9;
constexpr double mhz = 1e6;

// Error current of a core settling at 100 MHz tap8: it falls by 2 uA a MHz
constexpr double zero_hz  = 100.3 * mhz;
constexpr double slope_a  = -2e-12;

double error_at(double rate_hz)
{
    return slope_a * (rate_hz - zero_hz);
}

// One segment of a tap8 clock whose periods start on falling edges, with
// an error current that ripples inside each period but averages to its
// level over every whole one. drift_a is added linearly over the segment.
meas::Waveform segment_wave(const meas::Segment& segment, double level_a, double drift_a)
{
    const double period = 1.0 / segment.tap_hz;
    std::vector<double> toggles;
    for (int k = 0; k < segment.periods; ++k) {
        toggles.push_back(segment.start_s + k * period);
        toggles.push_back(segment.start_s + (k + 0.5) * period);
    }
    toggles.push_back(segment.end_s);
    const double stop = segment.end_s + 0.5 * period;
    const Signal tap8 = signals::logic(toggles, 30e-12, stop, true);

    Signal error;
    const double span = stop;
    auto current = [&](double t, double ripple) { return level_a + drift_a * t / span + ripple; };
    error.time.push_back(0.0);
    error.value.push_back(current(0.0, 0.0));
    for (int k = 0; k < segment.periods + 1; ++k) {
        const double t = segment.start_s + k * period;
        for (const auto& [phase, ripple] : {std::pair{0.0, 0.0}, {0.25, 40e-6}, {0.5, 0.0}, {0.75, -40e-6}}) {
            error.time.push_back(t + phase * period);
            error.value.push_back(current(t + phase * period, ripple));
        }
    }
    error.time.push_back(stop);
    error.value.push_back(current(stop, 0.0));

    meas::Waveform wave;
    wave.time = tap8.time;
    wave.time.insert(wave.time.end(), error.time.begin(), error.time.end());
    std::sort(wave.time.begin(), wave.time.end());
    wave.time.erase(std::unique(wave.time.begin(), wave.time.end()), wave.time.end());
    for (const double t : wave.time) {
        wave.columns["v(tap8)"].push_back(signals::sample(tap8, t));
        wave.columns["i(vmeas)"].push_back(signals::sample(error, t));
    }
    return wave;
}

meas::Segment segment_at(double rate_hz)
{
    meas::Segment segment;
    segment.tap_hz  = rate_hz;
    segment.periods = 12;
    segment.start_s = 50 * ns;
    segment.end_s   = segment.start_s + segment.periods / rate_hz;
    return segment;
}

meas::Window window_at(double rate_hz, double drift_a = 0.0)
{
    meas::CoreSignals names;
    names.tap8  = "v(tap8)";
    names.error = "i(vmeas)";
    const meas::Segment segment = segment_at(rate_hz);
    return meas::read_window(segment_wave(segment, error_at(rate_hz), drift_a), names, segment, 0.6, 4);
}

}  // namespace

// ------------------------------------------------------------------------
// Zero crossing
// ------------------------------------------------------------------------

TEST_CASE(zero_of_a_linear_error_current)
{
    const meas::RatePoint low{98 * mhz, error_at(98 * mhz)};
    const meas::RatePoint high{102 * mhz, error_at(102 * mhz)};
    CHECK_NEAR(meas::zero_rate(low, high, -1), zero_hz, 1.0);
    CHECK_NEAR(meas::zero_rate(high, low, -1), zero_hz, 1.0);
}

TEST_CASE(zero_crossing_catches_a_factor_or_a_sign)
{
    // A doubled current on one side moves the zero by about a third of the span.
    const meas::RatePoint low{98 * mhz, 2 * error_at(98 * mhz)};
    const meas::RatePoint high{102 * mhz, error_at(102 * mhz)};
    CHECK(std::fabs(meas::zero_rate(low, high, -1) - zero_hz) > 0.5 * mhz);

    // A current that rises with the rate has the comparison the wrong way.
    const meas::RatePoint low_wrong{98 * mhz, -error_at(98 * mhz)};
    const meas::RatePoint high_wrong{102 * mhz, -error_at(102 * mhz)};
    CHECK_THROWS_AS(meas::zero_rate(low_wrong, high_wrong, -1), meas::Error);
    CHECK_NEAR(meas::zero_rate(low_wrong, high_wrong, 1), zero_hz, 1.0);
}

TEST_CASE(zero_crossing_needs_the_zero_between_its_rates)
{
    const meas::RatePoint low{101 * mhz, error_at(101 * mhz)};
    const meas::RatePoint high{104 * mhz, error_at(104 * mhz)};
    CHECK_THROWS_AS(meas::zero_rate(low, high, -1), meas::Error);
}

TEST_CASE(zero_crossing_refuses_garbled_points)
{
    const meas::RatePoint good{98 * mhz, error_at(98 * mhz)};
    CHECK_THROWS_AS(meas::zero_rate(good, good, -1), meas::Error);
    CHECK_THROWS_AS(meas::zero_rate(good, {std::nan(""), 1e-6}, -1), meas::Error);
    CHECK_THROWS_AS(meas::zero_rate(good, {102 * mhz, std::nan("")}, -1), meas::Error);
    CHECK_THROWS_AS(meas::zero_rate(good, {-102 * mhz, -1e-6}, -1), meas::Error);
    CHECK_THROWS_AS(meas::zero_rate(good, {102 * mhz, -1e-6}, 0), meas::Error);
}

// ------------------------------------------------------------------------
// Windows of whole periods
// ------------------------------------------------------------------------

TEST_CASE(window_averages_whole_periods)
{
    // The ripple of 40 uA is 20 times the level and averages out exactly.
    const meas::Window window = window_at(98 * mhz);
    CHECK_NEAR(window.rate_hz, 98 * mhz, 1e-6 * 98 * mhz);
    CHECK_NEAR(window.current_a, error_at(98 * mhz), 1e-9);
    CHECK_NEAR(window.drift_a, 0.0, 1e-9);
}

TEST_CASE(settled_point_from_two_windows)
{
    const meas::Settled settled = meas::settle_point(window_at(102 * mhz), window_at(98 * mhz), -1, 2e-5);
    CHECK_NEAR(settled.hz, 8 * zero_hz, 1e-6 * 8 * zero_hz);
    CHECK(settled.drift < 1e-6);
}

TEST_CASE(drifting_window_fails_the_point)
{
    // 0.3 uA across the record is about 1.7e-4 of f between the halves.
    CHECK_THROWS_AS(meas::settle_point(window_at(98 * mhz, 0.3e-6), window_at(102 * mhz), -1, 6e-5), meas::Error);
    CHECK_NEAR(meas::settle_point(window_at(98 * mhz, 0.3e-6), window_at(102 * mhz), -1, 3e-4).drift, 1.7e-4,
               0.2e-4);
    CHECK(meas::settle_limit("supply_up") < meas::settle_limit("fine127"));
}

TEST_CASE(window_needs_its_edges)
{
    meas::CoreSignals names;
    names.tap8  = "v(tap8)";
    names.error = "i(vmeas)";
    meas::Segment segment = segment_at(98 * mhz);
    const meas::Waveform wave = segment_wave(segment, 0.0, 0.0);
    segment.tap_hz *= 2;
    CHECK_THROWS_AS(meas::read_window(wave, names, segment, 0.6, 4), meas::Error);
}

// ------------------------------------------------------------------------
// Schedule and law
// ------------------------------------------------------------------------

TEST_CASE(law_codes_land_on_their_targets)
{
    const meas::CornerScale scale{3200.0, 1.0};
    const meas::BankDesign bank;
    const meas::Code top = meas::code_for(800e6, scale, bank);
    CHECK_NEAR(meas::law_hz(top, scale, bank), 800e6, 0.001 * 800e6);
    CHECK(top.fine >= 100);

    // R_u 60% higher needs a smaller bank for the same frequency.
    const meas::Code slow = meas::code_for(800e6, meas::CornerScale{3200.0 * 1.6, 1.0}, bank);
    CHECK(meas::sub_bank(slow, bank) < meas::sub_bank(top, bank) / 1.5);
    CHECK_NEAR(meas::law_hz(slow, meas::CornerScale{3200.0 * 1.6, 1.0}, bank), 800e6, 0.001 * 800e6);

    // The plan's beta = (c_f/C_sub)(1 - 8/(f R0 C_S)), about 7.2e-4 at 3.125 pF
    const double beta = 2.5e-15 / meas::sub_bank(top, bank) * (1.0 - 8.0 / (800e6 * 3200.0 * 30e-12));
    CHECK_NEAR(meas::fine_step_plan(800e6, top, scale, bank), beta, 1e-9);
    CHECK_NEAR(beta, 7.2e-4, 0.1e-4);

    // The core's beta = c_f/C_sub: coarse 2, fine 100 is 1/(668 + 480 + 100)
    const meas::Code known{2, 100};
    CHECK_NEAR(meas::fine_step_design(known, bank), 1.0 / 1248.0, 1e-9);
    CHECK(meas::fine_step_design(known, bank) > meas::fine_step_plan(800e6, known, scale, bank));
}

TEST_CASE(schedule_round_trip)
{
    meas::PlanRule rule;
    rule.first_s  = 300 * ns;
    rule.code_s   = 60 * ns;
    rule.rate_s   = 30 * ns;
    rule.supply_s = 100 * ns;
    const meas::Plan plan = meas::core_plan(meas::CornerScale{3200.0, 1.0}, {"up", "down"}, rule);
    CHECK(plan.points.size() == 13);
    CHECK(plan.points.front().name == "800");
    CHECK(plan.points[7].name == "400");
    CHECK(plan.segments.size() == 14);
    CHECK(meas::segment_at(plan, 0, 1) == 0 && meas::segment_at(plan, 0, -1) == 1);
    CHECK(meas::segment_at(plan, 0, 0) == std::string::npos);

    const std::string path = signals::scratch("core_schedule.txt");
    meas::write_schedule(path, plan);
    const meas::Plan back = meas::read_schedule(path);
    CHECK(back.segments.size() == plan.segments.size());
    CHECK_NEAR(back.stop_s, plan.stop_s, 1e-15);
    for (std::size_t k = 0; k + 1 < back.segments.size(); ++k) {
        CHECK_NEAR(back.segments[k].end_s, back.segments[k + 1].start_s, 1e-14);
        CHECK(back.segments[k].offset == plan.segments[k].offset);
    }
}

TEST_CASE(sample_and_two_rate_plans)
{
    meas::PlanRule rule;
    rule.first_s  = 300 * ns;
    rule.code_s   = 60 * ns;
    rule.rate_s   = 30 * ns;
    rule.supply_s = 100 * ns;
    rule.sample   = true;
    const meas::Plan sample = meas::core_plan(meas::CornerScale{3200.0, 1.0}, {"up", "down"}, rule);
    CHECK(sample.points.size() == 12);
    CHECK(meas::point_named(sample, "400") == std::string::npos);
    CHECK(sample.segments.size() == 13);

    rule.two_rates = true;
    const meas::Plan both = meas::core_plan(meas::CornerScale{3200.0, 1.0}, {"up", "down"}, rule);
    CHECK(both.segments.size() == 24);
    for (std::size_t p = 0; p < both.points.size(); ++p) {
        CHECK(meas::segment_at(both, p, 1) != std::string::npos);
        CHECK(meas::segment_at(both, p, -1) != std::string::npos);
    }
    CHECK(both.stop_s > sample.stop_s);
}

TEST_CASE(schedule_refuses_a_point_read_three_ways)
{
    const std::string path = signals::scratch("core_mixed.txt");
    signals::write_text(path, "window 4\nstop 1e-6\npoint 800 2 110 1 8e8\n"
                              "segment 0 1 1.03e8 20 1e-7 2e-7\nsegment 0 0 1e8 20 2e-7 4e-7\n");
    CHECK_THROWS_AS(meas::read_schedule(path), meas::Error);

    const std::string offset = signals::scratch("core_offset.txt");
    signals::write_text(offset, "window 4\nstop 1e-6\npoint 800 2 110 1 8e8\nsegment 0 2 1e8 20 1e-7 3e-7\n");
    CHECK_THROWS_AS(meas::read_schedule(offset), meas::Error);
}

TEST_CASE(garbled_schedule_fails_the_core_command)
{
    const std::string path = signals::scratch("core_garbled.txt");
    signals::write_text(path, "window 4\nstop 1e-6\npoint 800 2 247 1 8e8\nsegment 0 1 1e8 zz 1e-7 2e-7\n");
    CHECK_THROWS_AS(meas::read_schedule(path), meas::Error);

    const Result result = run({"core", signals::case_file("clock.txt"), "--schedule", path, "--vdd", "1.2",
                               "--r-unit", "3200", "--c-scale", "1", "--replica", "24.45:3200,12.225:1650"});
    CHECK(result.status == 2);
    CHECK(result.out.empty());
    CHECK(contains(result.err, "garbled line"));
}

// ------------------------------------------------------------------------
// Noise conversion
// ------------------------------------------------------------------------

TEST_CASE(noise_conversion_matches_the_fit)
{
    // 3.5e-22 A^2/Hz on 250 uA at 800 MHz reads -87.5 dBc/Hz at 1 MHz.
    const std::string path = signals::scratch("core_noise.log");
    signals::write_text(path,
                        "i_compared_m1 = 1.25e-4\ni_noise_density_m1 = 1.75e-22\n"
                        "i_compared_m2 = 2.5e-4\ni_noise_density_m2 = 3.5e-22\n"
                        "i_compared_m4 = 5e-4\ni_noise_density_m4 = 7e-22\n");
    const Result result = run({"core-noise", path, "--output-hz", "800e6"});
    CHECK(result.status == 0);
    CHECK(contains(result.out, "fll_noise_m2_dbc_hz = -87.4"));
    CHECK(contains(result.out, "fll_noise_m1_dbc_hz = -84.4"));
    CHECK(contains(result.out, "fll_noise_m4_dbc_hz = -90.4"));
}

TEST_CASE(noise_conversion_needs_every_trim)
{
    const std::string path = signals::scratch("core_noise_short.log");
    signals::write_text(path, "i_compared_m2 = 2.5e-4\ni_noise_density_m2 = 3.5e-22\n");
    const Result result = run({"core-noise", path, "--output-hz", "800e6"});
    CHECK(result.status == 2);
    CHECK(result.out.empty());

    const std::string garbled = signals::scratch("core_noise_garbled.log");
    signals::write_text(garbled, "i_compared_m1 = 1.25e-4\ni_noise_density_m1 = nan\n");
    CHECK(run({"core-noise", garbled, "--output-hz", "800e6"}).status == 2);
}
