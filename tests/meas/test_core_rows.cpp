// ------------------------------------------------------------------------
// test_core_rows.cpp  Tests of the core bench's overlap and supply rows
// ------------------------------------------------------------------------

#include "cli.h"
#include "core.h"
#include "harness.h"
#include "signals.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

using harness::contains;
using harness::Result;
using harness::run;
using signals::Signal;

namespace {

constexpr double ns  = 1e-9;
constexpr double mhz = 1e6;

// Relative slope of the error current: I = K (rate/zero - 1)
constexpr double relative_slope_a = -2.5e-4;

double figure(const std::string& out, const std::string& name)
{
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string key;
        std::string equals;
        double value = 0;
        if (fields >> key >> equals >> value && key == name)
            return value;
    }
    return std::nan("");
}

// A core run of plan whose every point settles at its expected frequency
// times (1 + shift[name]), with the error current of the linear law
struct Synthetic {
    meas::Plan  plan;
    std::string wave;
    std::string schedule;
    std::map<std::string, double> hz;
};

Synthetic synthetic_run(const std::string& tag, const std::vector<std::string>& steps, bool sample,
                        const std::map<std::string, double>& shift, double stop_at = 0)
{
    meas::PlanRule rule;
    rule.clock_start_s = 10 * ns;
    rule.first_s  = 40 * ns;
    rule.code_s   = 20 * ns;
    rule.rate_s   = 30 * ns;
    rule.supply_s = 40 * ns;
    rule.sample   = sample;

    Synthetic run_data;
    run_data.plan = meas::core_plan(meas::CornerScale{3200.0, 1.0}, steps, rule);
    const meas::Plan& plan = run_data.plan;
    for (const meas::Point& point : plan.points) {
        const auto found = shift.find(point.name);
        run_data.hz[point.name] = point.expected_hz * (1.0 + (found == shift.end() ? 0.0 : found->second));
    }

    std::vector<double> toggles;
    Signal error;
    for (const meas::Segment& segment : plan.segments) {
        const double period = 1.0 / segment.tap_hz;
        const double zero = run_data.hz[plan.points[segment.point].name] / 8.0;
        const double level = relative_slope_a * (segment.tap_hz / zero - 1.0);
        for (int k = 0; k < segment.periods; ++k) {
            toggles.push_back(segment.start_s + k * period);
            toggles.push_back(segment.start_s + (k + 0.5) * period);
        }
        error.time.push_back(segment.start_s + 1e-12);
        error.value.push_back(level);
        error.time.push_back(segment.end_s - 1e-12);
        error.value.push_back(level);
    }
    toggles.push_back(plan.segments.back().end_s);
    const double stop = stop_at > 0 ? stop_at : plan.stop_s;
    while (!toggles.empty() && toggles.back() > stop - 20e-12)
        toggles.pop_back();
    while (error.time.back() > stop) {
        error.time.pop_back();
        error.value.pop_back();
    }
    const Signal tap8 = signals::logic(toggles, 30e-12, stop, true);
    const Signal m1{{0.0, stop}, {1.25e-4, 1.25e-4}};
    const Signal reservoir{{0.0, stop}, {0.4, 0.4}};

    run_data.wave     = signals::scratch("core_rows_" + tag + ".txt");
    run_data.schedule = signals::scratch("core_rows_" + tag + "_schedule.txt");
    signals::write_wrdata(run_data.wave,
                          {"v(tap8)", "i(vmeas)", "@n.xdut.xu0.xm1.nsg13_lv_nmos[ids]",
                           "@n.xdut.xu1.xm1.nsg13_lv_nmos[ids]", "v(xdut.xu0.s)", "v(xdut.xu1.s)"},
                          {tap8, error, m1, m1, reservoir, reservoir});
    meas::write_schedule(run_data.schedule, plan);
    return run_data;
}

Result core_command(const Synthetic& run_data)
{
    return run({"core", run_data.wave, "--schedule", run_data.schedule, "--vdd", "1.2", "--r-unit", "3200",
                "--c-scale", "1", "--replica", "24.45:3200,12.225:1650"});
}

}  // namespace

// ------------------------------------------------------------------------
// Least overlapping pair
// ------------------------------------------------------------------------

TEST_CASE(law_overlap_of_a_known_pair)
{
    // Coarse 5 and 6: C_a = 5.27 pF, C_b = 5.9475 pF, C_c = 6.5475 pF, and
    // (1/C_a - 1/C_b)/(1/C_a - 1/C_c) = 58.38%, whatever R_u and C scale.
    const meas::BankDesign bank;
    for (const meas::CornerScale scale : {meas::CornerScale{3200.0, 1.0}, meas::CornerScale{2900.0, 0.9}}) {
        const meas::BandPair pair = meas::band_pair(5, scale, bank);
        CHECK(pair.narrow == 6);
        CHECK_NEAR(pair.law_overlap_pct, 58.38, 0.01);
        CHECK(pair.narrow_top.coarse == 6 && pair.narrow_top.fine == 0);
        CHECK(pair.narrow_bottom.coarse == 6 && pair.narrow_bottom.fine == 511);
        CHECK(pair.facing.coarse == 5 && pair.facing.fine == 511);
    }
    CHECK_THROWS_AS(meas::band_pair(31, meas::CornerScale{3200.0, 1.0}, bank), meas::Error);
}

TEST_CASE(least_pair_is_the_lowest_in_range)
{
    // From coarse 2 (800 MHz) to coarse 6, whose fine end reaches 385 MHz
    const meas::CornerScale scale{3200.0, 1.0};
    const meas::BankDesign bank;
    const meas::BandPair least = meas::least_pair(scale, bank);
    CHECK(least.coarse == 5);
    for (int c = 2; c < 5; ++c)
        CHECK(meas::band_pair(c, scale, bank).law_overlap_pct > least.law_overlap_pct);

    // R_u 20% lower needs more C for the same range, so the pair moves up in coarse.
    CHECK(meas::least_pair(meas::CornerScale{3200.0 * 0.8, 1.0}, bank).coarse > least.coarse);
}

TEST_CASE(overlap_share_from_three_edges)
{
    // Lower band narrower: (480 - 430)/(480 - 390) = 55.6%
    meas::BandPair lower;
    lower.coarse = 5;
    lower.narrow = 6;
    CHECK_NEAR(meas::overlap_pct(lower, 480 * mhz, 390 * mhz, 430 * mhz), 55.556, 0.001);

    // Upper band narrower: its bottom against the lower band's top, (470 - 440)/(520 - 440)
    meas::BandPair upper;
    upper.coarse = 5;
    upper.narrow = 5;
    CHECK_NEAR(meas::overlap_pct(upper, 520 * mhz, 440 * mhz, 470 * mhz), 37.5, 0.001);

    // Bands that do not meet read negative, and swapped or garbled edges fail.
    CHECK(meas::overlap_pct(lower, 480 * mhz, 390 * mhz, 490 * mhz) < 0);
    CHECK_THROWS_AS(meas::overlap_pct(lower, 390 * mhz, 480 * mhz, 430 * mhz), meas::Error);
    CHECK_THROWS_AS(meas::overlap_pct(lower, 480 * mhz, std::nan(""), 430 * mhz), meas::Error);
    CHECK_THROWS_AS(meas::overlap_pct(lower, 480 * mhz, 390 * mhz, -1.0), meas::Error);
}

// ------------------------------------------------------------------------
// Supply shift
// ------------------------------------------------------------------------

TEST_CASE(worst_shift_in_both_orders)
{
    const meas::Shift up{"supply_up", -0.07};
    const meas::Shift down{"supply_down", 0.11};
    CHECK(meas::worst_shift({up, down}).name == "supply_down");
    CHECK(meas::worst_shift({down, up}).name == "supply_down");
    CHECK_NEAR(meas::worst_shift({up, down}).pct, 0.11, 1e-12);

    const meas::Shift steep{"supply_up", -0.2};
    CHECK(meas::worst_shift({steep, down}).name == "supply_up");
    CHECK(meas::worst_shift({down, steep}).name == "supply_up");
    CHECK_NEAR(meas::worst_shift({down, steep}).pct, -0.2, 1e-12);

    CHECK_THROWS_AS(meas::worst_shift({}), meas::Error);
    CHECK_THROWS_AS(meas::worst_shift({up, {"supply_down", std::nan("")}}), meas::Error);
}

// ------------------------------------------------------------------------
// One rate a code
// ------------------------------------------------------------------------

TEST_CASE(zero_from_one_rate_with_the_runs_slope)
{
    // 100 MHz read of a code that settles at 100.3 MHz
    const double zero = 100.3 * mhz;
    const meas::RatePoint read{100 * mhz, relative_slope_a * (100 * mhz / zero - 1.0)};
    CHECK_NEAR(meas::zero_from_one_rate(read, relative_slope_a), zero, 1.0);

    // Twice the slope halves the correction, and the wrong sign turns it.
    CHECK(std::fabs(meas::zero_from_one_rate(read, 2 * relative_slope_a) - zero) > 0.1 * mhz);
    CHECK(std::fabs(meas::zero_from_one_rate(read, -relative_slope_a) - zero) > 0.5 * mhz);

    // A read 6% from its zero is beyond the slope's line.
    const meas::RatePoint far{106.3 * mhz, relative_slope_a * (106.3 / 100.3 - 1.0)};
    CHECK_THROWS_AS(meas::zero_from_one_rate(far, relative_slope_a), meas::Error);
    CHECK_THROWS_AS(meas::zero_from_one_rate(read, 0.0), meas::Error);
    CHECK_THROWS_AS(meas::zero_from_one_rate(read, std::nan("")), meas::Error);
    CHECK_THROWS_AS(meas::zero_from_one_rate({100 * mhz, std::nan("")}, relative_slope_a), meas::Error);
}

// ------------------------------------------------------------------------
// Whole core command
// ------------------------------------------------------------------------

TEST_CASE(core_rows_from_a_corner_run)
{
    // Narrower band's edges 0.5% low, the facing edge 1.5% high, so about
    // 49% against the law's 58%; the 800 MHz code 0.4% high,
    // its +5% step 0.08% under it and its -5% step 0.15% over it
    const std::map<std::string, double> shift = {
        {"800", 0.004}, {"minus16", 0.004}, {"plus16", 0.004},
        {"edge_narrow_top", -0.005}, {"edge_narrow_bottom", -0.005}, {"edge_facing", 0.015},
        {"supply_up", 0.004 - 0.0008 * 1.004}, {"supply_down", 0.004 + 0.0015 * 1.004}};
    const Synthetic data = synthetic_run("corner", {"up", "down"}, false, shift);
    const Result result = core_command(data);
    CHECK(result.status == 0);
    CHECK(result.err.empty());

    const double top = data.hz.at("edge_narrow_top");
    const double bottom = data.hz.at("edge_narrow_bottom");
    const double facing = data.hz.at("edge_facing");
    CHECK_NEAR(figure(result.out, "overlap_min_pct"), 100.0 * (top - facing) / (top - bottom), 1e-3);
    CHECK(figure(result.out, "overlap_min_pct") < figure(result.out, "overlap_law_pct") - 5.0);
    CHECK_NEAR(figure(result.out, "f_edge_facing_mhz"), facing * 1e-6, 1e-3);
    CHECK(figure(result.out, "overlap_pair_coarse") == 5);
    CHECK(figure(result.out, "overlap_narrow_coarse") == 6);

    CHECK_NEAR(figure(result.out, "supply_up_shift_pct"), -0.08, 1e-4);
    CHECK_NEAR(figure(result.out, "supply_down_shift_pct"), 0.15, 1e-4);
    CHECK_NEAR(figure(result.out, "supply_shift_pct"), 0.15, 1e-4);
    CHECK_NEAR(figure(result.out, "supply_shift_signed_pct"), 0.15, 1e-4);
    CHECK_NEAR(figure(result.out, "supply_residue_ppm_per_pct"), 300, 0.1);

    CHECK_NEAR(figure(result.out, "f_800_mhz"), data.hz.at("800") * 1e-6, 1e-3);
    CHECK(!std::isnan(figure(result.out, "f_400_mhz")));
    CHECK_NEAR(figure(result.out, "beta") / figure(result.out, "beta_design"), 1.0, 0.01);
    CHECK_NEAR(figure(result.out, "slope_a_per_hz") * data.hz.at("800") / 8.0, relative_slope_a, 1e-8);
}

TEST_CASE(core_rows_from_a_sample_run_with_the_steps_reversed)
{
    // The +5% step, read second here, is the worse one.
    const std::map<std::string, double> shift = {{"supply_up", -0.002}, {"supply_down", 0.0011}};
    const Synthetic data = synthetic_run("sample", {"down", "up"}, true, shift);
    const Result result = core_command(data);
    CHECK(result.status == 0);
    CHECK(std::isnan(figure(result.out, "f_400_mhz")));
    CHECK_NEAR(figure(result.out, "supply_shift_pct"), 0.2, 1e-4);
    CHECK_NEAR(figure(result.out, "supply_shift_signed_pct"), -0.2, 1e-4);
    CHECK_NEAR(figure(result.out, "overlap_min_pct"), figure(result.out, "overlap_law_pct"), 1e-3);
}

TEST_CASE(core_rows_fail_on_a_cut_record)
{
    // The record ends in the last edge's window, so no figure is printed.
    Synthetic data = synthetic_run("cut", {"up"}, true, {});
    const std::size_t edge = meas::point_named(data.plan, "edge_facing");
    const double cut = data.plan.segments.at(meas::segment_at(data.plan, edge, 0)).end_s - 5 * ns;
    data = synthetic_run("cut", {"up"}, true, {}, cut);
    const Result result = core_command(data);
    CHECK(result.status == 2);
    CHECK(result.out.empty());
}

TEST_CASE(core_rows_fail_on_a_read_far_from_its_zero)
{
    const Synthetic data = synthetic_run("far", {"up"}, true, {{"edge_narrow_top", 0.08}});
    const Result result = core_command(data);
    CHECK(result.status == 2);
    CHECK(result.out.empty());
    CHECK(contains(result.err, "edge_narrow_top"));
}

// ------------------------------------------------------------------------
// Drawn device
// ------------------------------------------------------------------------

TEST_CASE(draw_kept_across_the_noise_runs_resets)
{
    const std::string noise =
        "i_compared_m1 = 1.25e-4\ni_noise_density_m1 = 1.75e-22\n"
        "i_compared_m2 = 2.5e-4\ni_noise_density_m2 = 3.5e-22\n"
        "i_compared_m4 = 5e-4\ni_noise_density_m4 = 7e-22\n";
    const std::string kept = signals::scratch("core_draw_kept.log");
    signals::write_text(kept, noise + "r_u0_draw_m1 = 0.869948\nr_u0_draw_m2 = 0.869948\nr_u0_draw_m4 = 0.869948\n");
    Result result = run({"core-noise", kept, "--output-hz", "800e6", "--draw", "0.869948", "--sample", "yes"});
    CHECK(result.status == 0);
    CHECK(contains(result.out, "r_u0_draw = 0.869948"));
    CHECK(contains(result.out, "fll_noise_m2_dbc_hz = -87.4"));

    // a draw changed by the reset of m = 2, or against the transient
    const std::string changed = signals::scratch("core_draw_changed.log");
    signals::write_text(changed, noise + "r_u0_draw_m1 = 0.869948\nr_u0_draw_m2 = 2.39458\nr_u0_draw_m4 = 0.869948\n");
    result = run({"core-noise", changed, "--output-hz", "800e6", "--draw", "0.869948", "--sample", "yes"});
    CHECK(result.status == 2);
    CHECK(result.out.empty());
    CHECK(contains(result.err, "draw changed"));
    CHECK(run({"core-noise", kept, "--output-hz", "800e6", "--draw", "2.39458", "--sample", "yes"}).status == 2);

    // missing and garbled readings, a sample with no draw, and nominal models in a sample
    const std::string missing = signals::scratch("core_draw_missing.log");
    signals::write_text(missing, noise + "r_u0_draw_m1 = 0.869948\nr_u0_draw_m2 = 0.869948\n");
    CHECK(run({"core-noise", missing, "--output-hz", "800e6", "--draw", "0.869948"}).status == 2);
    const std::string garbled = signals::scratch("core_draw_garbled.log");
    signals::write_text(garbled, noise + "r_u0_draw_m1 = 0.869948\nr_u0_draw_m2 = x\nr_u0_draw_m4 = 0.869948\n");
    CHECK(run({"core-noise", garbled, "--output-hz", "800e6", "--draw", "0.869948"}).status == 2);
    CHECK(run({"core-noise", kept, "--output-hz", "800e6", "--draw", "abc"}).status == 2);
    CHECK(run({"core-noise", kept, "--output-hz", "800e6", "--sample", "yes"}).status == 2);
    const std::string nominal = signals::scratch("core_draw_nominal.log");
    signals::write_text(nominal, noise + "r_u0_draw_m1 = 1\nr_u0_draw_m2 = 1\nr_u0_draw_m4 = 1\n");
    CHECK(run({"core-noise", nominal, "--output-hz", "800e6", "--draw", "1", "--sample", "yes"}).status == 2);
    CHECK(run({"core-noise", nominal, "--output-hz", "800e6", "--draw", "1", "--sample", "no"}).status == 0);
}

TEST_CASE(core_plan_refuses_unknown_points_and_rates)
{
    const std::vector<std::string> base = {"core-plan", "--r-unit", "3200", "--c-scale", "1", "--vdd", "1.2",
                                           "--steps", "up", "--first-ns", "650", "--code-ns", "140",
                                           "--rate-ns", "180", "--supply-ns", "400",
                                           "--schedule", signals::scratch("core_plan_cli.txt"),
                                           "--sources", signals::scratch("core_plan_cli.inc")};
    std::vector<std::string> args = base;
    args.insert(args.end(), {"--points", "sample", "--rates", "one"});
    const Result good = run(args);
    CHECK(good.status == 0);
    CHECK(figure(good.out, "segments") == 12);
    CHECK(figure(good.out, "overlap_pair_coarse") == 5);

    args = base;
    args.insert(args.end(), {"--points", "samples"});
    CHECK(run(args).status == 2);
    args = base;
    args.insert(args.end(), {"--rates", "three"});
    CHECK(run(args).status == 2);
}
