// ------------------------------------------------------------------------
// test_lock.cpp  Tests of the lock and transistor-cycle figures
// ------------------------------------------------------------------------

#include "harness.h"
#include "lock.h"
#include "lock_signals.h"
#include "measure.h"

#include <cmath>

using signals::LockRun;
using signals::measure_cycles;

namespace {

constexpr double ps = 1e-12;

LockRun steady(double error, bool bb, std::size_t cycles = 12)
{
    LockRun run;
    run.errors.assign(cycles, error);
    run.bb.assign(cycles, bb);
    return run;
}

// bb of the right sign for every cycle
LockRun from_errors(const std::vector<double>& errors)
{
    LockRun run;
    run.errors = errors;
    for (const double error : errors)
        run.bb.push_back(error > 0);
    return run;
}

// Noiseless tracking: 12 and -4 ps in turn, plus a drift in ps a cycle
LockRun tracking_run(std::size_t cycles, double drift)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < cycles; ++k)
        errors.push_back(((k % 2 == 0) ? 12.0 : -4.0) * ps + drift * ps * static_cast<double>(k));
    LockRun run = from_errors(errors);
    for (std::size_t k = 0; k < cycles; ++k)
        run.bb[k] = k % 2 == 0;
    return run;
}

meas::TransistorRule transistor_rule(int n = 8)
{
    meas::TransistorRule rule;
    rule.n          = n;
    rule.resolution = 5 * ps;
    rule.window     = 40 * ps;
    return rule;
}

meas::LockRule lock_rule(int n = 8)
{
    meas::LockRule rule;
    rule.n = n;
    return rule;
}

std::size_t locked(const LockRun& run)
{
    return meas::held_in_lock(measure_cycles(run), lock_rule()).cycles;
}

}  // namespace

// ------------------------------------------------------------------------
// Phase error and sampling
// ------------------------------------------------------------------------

TEST_CASE(late_fb_gives_positive_error)
{
    const std::vector<meas::Cycle> cycles = measure_cycles(steady(30 * ps, true));
    CHECK(cycles.size() == 11);
    for (const meas::Cycle& cycle : cycles) {
        CHECK_NEAR(cycle.phase_error, 30 * ps, 0.01 * ps);
        CHECK(cycle.count == 8);
        CHECK(cycle.bb);
        CHECK(cycle.tracking);
    }
    CHECK_NEAR(cycles[0].time, signals::ref_start + signals::ref_period, 0.01 * ps);
    CHECK_NEAR(cycles[0].code_step, -0.06, 1e-9);
    CHECK(std::isnan(cycles.back().code_step));
    CHECK(meas::transistor_cycles(cycles, transistor_rule()) == 10);
}

TEST_CASE(early_fb_gives_negative_error)
{
    const std::vector<meas::Cycle> cycles = measure_cycles(steady(-30 * ps, false));
    CHECK(cycles.size() == 11);
    for (const meas::Cycle& cycle : cycles)
        CHECK_NEAR(cycle.phase_error, -30 * ps, 0.01 * ps);
    CHECK_NEAR(cycles[0].code_step, 0.06, 1e-9);
    CHECK(meas::transistor_cycles(cycles, transistor_rule()) == 10);
}

TEST_CASE(crossing_between_time_points)
{
    // fb has samples only 100 ps either side of its edges, so the next
    // time point reads 100 ps late and the previous one 100 ps early.
    LockRun run = steady(30 * ps, true);
    run.fb_edge = 200 * ps;
    const std::vector<meas::Cycle> cycles = measure_cycles(run);
    CHECK(cycles.size() == 11);
    for (const meas::Cycle& cycle : cycles)
        CHECK_NEAR(cycle.phase_error, 30 * ps, 0.01 * ps);
}

TEST_CASE(bb_is_read_at_falling_reference_edge)
{
    // bb changes 1 ns after each rising edge, so a read at the rising edge
    // would see the previous cycle's sign.
    std::vector<double> errors;
    for (int k = 0; k < 12; ++k)
        errors.push_back(k % 2 == 0 ? 20 * ps : -20 * ps);
    const std::vector<meas::Cycle> cycles = measure_cycles(from_errors(errors));
    CHECK(cycles.size() == 11);
    for (std::size_t i = 0; i < cycles.size(); ++i) {
        CHECK_NEAR(cycles[i].phase_error, errors[i + 1], 0.01 * ps);
        CHECK(cycles[i].bb == (errors[i + 1] > 0));
    }
    CHECK(meas::transistor_cycles(cycles, transistor_rule()) == 10);
}

TEST_CASE(record_ending_before_falling_edge_drops_last_cycle)
{
    LockRun run = steady(30 * ps, true);
    run.tail = 5e-9;
    CHECK(measure_cycles(lock_signals(run)).size() == 10);
}

TEST_CASE(single_fb_edge_gives_no_cycle)
{
    LockRun run = steady(30 * ps, true);
    run.errors.resize(1);
    run.bb.resize(1);
    run.tail = 40e-9;
    CHECK(measure_cycles(lock_signals(run)).empty());
}

// ------------------------------------------------------------------------
// Transistor cycles
// ------------------------------------------------------------------------

TEST_CASE(wrong_sign_of_bb_fails_at_once)
{
    CHECK(meas::transistor_cycles(measure_cycles(steady(30 * ps, false)), transistor_rule()) == 0);
    CHECK(meas::transistor_cycles(measure_cycles(steady(-30 * ps, true)), transistor_rule()) == 0);
}

TEST_CASE(error_inside_resolution_takes_any_bb)
{
    const std::vector<meas::Cycle> cycles = measure_cycles(steady(3 * ps, false));
    meas::TransistorRule fine = transistor_rule();
    fine.resolution = 2 * ps;
    CHECK(meas::transistor_cycles(cycles, transistor_rule()) == 10);
    CHECK(meas::transistor_cycles(cycles, fine) == 0);
}

TEST_CASE(code_moving_with_bb_is_not_counted)
{
    // The words step the wrong way from the sixth record on.
    LockRun run = steady(30 * ps, true);
    double word = 200;
    for (std::size_t k = 0; k < run.errors.size(); ++k) {
        run.words.push_back(word);
        word += k < 5 ? -0.06 : 0.06;
    }
    CHECK(meas::transistor_cycles(measure_cycles(run), transistor_rule()) == 4);

    LockRun early = steady(-30 * ps, false);
    early.words.assign(early.errors.size(), 200.0);
    CHECK(meas::transistor_cycles(measure_cycles(early), transistor_rule()) == 0);
}

TEST_CASE(drift_out_of_the_window_stops_the_count)
{
    // fb drifts 10 ps a cycle from 5 ps late, leaving the 40 ps window at
    // the fifth cycle, with every bb and code step right.
    std::vector<double> errors;
    for (int k = 0; k < 12; ++k)
        errors.push_back((5.0 + 10.0 * k) * ps);
    CHECK(meas::transistor_cycles(measure_cycles(from_errors(errors)), transistor_rule()) == 3);

    for (double& error : errors)
        error = -error;
    CHECK(meas::transistor_cycles(measure_cycles(from_errors(errors)), transistor_rule()) == 3);
}

TEST_CASE(count_one_short_is_caught)
{
    LockRun run = steady(30 * ps, true);
    run.short_cycle = 4;
    const std::vector<meas::Cycle> cycles = measure_cycles(run);
    CHECK(cycles.size() == 11);
    CHECK(cycles[2].count == 8);
    CHECK(cycles[3].count == 7);
    CHECK(cycles[4].count == 8);
    CHECK(meas::transistor_cycles(cycles, transistor_rule()) == 3);
}

TEST_CASE(count_follows_n)
{
    LockRun run = steady(30 * ps, true);
    run.n = 13;
    const std::vector<meas::Cycle> cycles = measure_cycles(run);
    CHECK(cycles[5].count == 13);
    CHECK(meas::transistor_cycles(cycles, transistor_rule(13)) == 10);
    CHECK(meas::transistor_cycles(cycles, transistor_rule(12)) == 0);
}

TEST_CASE(acquisition_gear_is_not_counted)
{
    LockRun run = steady(30 * ps, true);
    run.tracking.assign(12, true);
    run.tracking[0] = false;
    run.tracking[1] = false;
    CHECK(meas::transistor_cycles(measure_cycles(run), transistor_rule()) == 0);
}

TEST_CASE(missing_code_record_stops_the_count)
{
    LockRun run = steady(30 * ps, true);
    std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(run));
    std::vector<meas::CodeRecord> records = signals::code_records(run);
    records.erase(records.begin() + 6);
    meas::attach_codes(cycles, records);
    CHECK(!cycles[5].tracking);
    CHECK(std::isnan(cycles[4].code_step));
    CHECK(meas::transistor_cycles(cycles, transistor_rule()) == 4);
}

// ------------------------------------------------------------------------
// Lock
// ------------------------------------------------------------------------

TEST_CASE(mean_and_spread_are_apart)
{
    const meas::Lock lock = meas::held_in_lock(measure_cycles(tracking_run(40, 0)), lock_rule());
    CHECK(lock.cycles == 39);
    CHECK_NEAR(lock.mean, (19 * 12.0 - 20 * 4.0) / 39 * ps, 0.01 * ps);
    CHECK_NEAR(lock.spread, std::sqrt(64.0 - std::pow(8.0 / 39, 2)) * ps, 0.01 * ps);
}

TEST_CASE(constant_offset_is_mean_not_spread)
{
    for (const double error : {30.0, -30.0}) {
        const meas::Lock lock = meas::held_in_lock(measure_cycles(steady(error * ps, error > 0)), lock_rule());
        CHECK(lock.cycles == 11);
        CHECK_NEAR(lock.mean, error * ps, 0.01 * ps);
        CHECK_NEAR(lock.spread, 0.0, 0.01 * ps);
    }
}

TEST_CASE(drift_over_64_cycles_is_no_lock)
{
    // 0.3 ps a cycle is 15 ppm: no lock over 80 cycles against 10 ppm in
    // either direction, lock over 40 cycles against 60 ppm.
    CHECK(locked(tracking_run(80, 0.3)) == 0);
    CHECK(locked(tracking_run(80, -0.3)) == 0);
    CHECK(locked(tracking_run(80, 0.1)) == 79);
    CHECK(locked(tracking_run(40, 0.3)) == 39);
    CHECK(locked(tracking_run(40, -0.3)) == 39);

    const meas::Lock lock = meas::held_in_lock(measure_cycles(tracking_run(40, 0.3)), lock_rule());
    CHECK_NEAR(lock.slope, 0.3 * ps / signals::ref_period, 0.5e-6);
}

TEST_CASE(drift_beyond_60_ppm_in_a_short_record_is_no_lock)
{
    // 1.5 ps a cycle is 75 ppm. Tails of up to 16 cycles stay inside the
    // band, and some of them alone would show a slope under 60 ppm.
    CHECK(locked(tracking_run(40, 1.5)) == 0);
    CHECK(locked(tracking_run(40, -1.5)) == 0);
}

TEST_CASE(outlier_beyond_the_band_ends_the_lock)
{
    // One cycle 25 ps above or below the tail's mean, in both orders
    for (const double outlier : {28.0, -28.0}) {
        LockRun run = tracking_run(30, 0);
        run.errors[20] = outlier * ps;
        run.bb[20] = outlier > 0;
        CHECK(locked(run) == 9);
    }
}

TEST_CASE(longest_bb_run_is_held_to_the_limit)
{
    // 17 equal decisions, high or low, ending seven or eight cycles from the end
    for (const bool level : {true, false}) {
        LockRun run = tracking_run(40, 0);
        const std::size_t first = level ? 16 : 15;
        for (std::size_t k = first; k < first + 17; ++k) {
            run.errors[k] = (level ? 2.0 : -2.0) * ps;
            run.bb[k] = level;
        }
        CHECK(locked(run) == (level ? 7u : 8u));
        meas::LockRule loose = lock_rule();
        loose.run_limit = 17;
        CHECK(meas::held_in_lock(measure_cycles(run), loose).cycles == 39);
    }
}

TEST_CASE(lock_needs_tracking_and_count)
{
    LockRun acquiring = tracking_run(30, 0);
    acquiring.tracking.assign(30, true);
    acquiring.tracking[25] = false;
    CHECK(locked(acquiring) == 4);

    LockRun slipped = tracking_run(30, 0);
    slipped.short_cycle = 26;
    CHECK(locked(slipped) == 3);
}

TEST_CASE(lock_ends_where_the_record_ends)
{
    // Settled for the last 70 of 80 cycles, then the other way round
    LockRun settled = tracking_run(80, 0);
    for (std::size_t k = 0; k < 10; ++k)
        settled.errors[k] = 200 * ps;
    CHECK(locked(settled) == 70);

    LockRun lost = tracking_run(80, 0);
    for (std::size_t k = 70; k < 80; ++k)
        lost.errors[k] = 200 * ps;
    CHECK(locked(lost) == 0);
}

// ------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------

TEST_CASE(step_response_error_is_relative_to_the_transistor_step)
{
    const std::vector<double> transistor = {20 * ps, 19 * ps, 18 * ps, 17 * ps};
    const std::vector<double> model      = {22 * ps, 21 * ps, 20 * ps, 19 * ps};
    CHECK_NEAR(meas::step_response_error(model, transistor, 4), 10.0, 1e-9);
    CHECK_NEAR(meas::step_response_error(transistor, model, 4), 100.0 * 2 / 22, 1e-9);
    CHECK_NEAR(meas::step_response_error(transistor, transistor, 4), 0.0, 1e-12);
}

TEST_CASE(step_response_error_needs_a_step_and_cycles)
{
    const std::vector<double> none = {0.5 * ps, 0.4 * ps, 0.3 * ps};
    const std::vector<double> step = {20 * ps, 19 * ps, 18 * ps};
    CHECK_THROWS(meas::step_response_error(step, none, 3));
    CHECK_THROWS(meas::step_response_error(step, step, 4));
    CHECK_THROWS(meas::step_response_error(step, step, 1));
}

// ------------------------------------------------------------------------
// DCO step lag
// ------------------------------------------------------------------------

namespace {

// Times at which a phase in cycles reaches each whole cycle, by bisection
template <typename Phase>
std::vector<double> whole_cycles(Phase phase, double stop)
{
    std::vector<double> edges;
    double t = 0;
    for (int k = 1;; ++k) {
        double low = t, high = t;
        while (phase(high) < k)
            high += 1e-9;
        if (high > stop)
            return edges;
        for (int i = 0; i < 80; ++i) {
            const double middle = 0.5 * (low + high);
            (phase(middle) < k ? low : high) = middle;
        }
        t = 0.5 * (low + high);
        edges.push_back(t);
    }
}

// 100 MHz that steps by a relative step at 300 ns through a first-order lag
std::vector<double> lagged_edges(double relative_step, double lag, double dead_time)
{
    const double f0 = 100e6, df = f0 * relative_step, start = 300e-9 + dead_time;
    return whole_cycles([=](double t) {
        const double x = t - start;
        if (x <= 0)
            return f0 * t;
        return f0 * t + df * (x - (lag > 0 ? lag * (1 - std::exp(-x / lag)) : 0));
    }, 1100e-9);
}

meas::StepLag lag_of(const std::vector<double>& edges)
{
    return meas::step_lag(edges, 200e-9, 290e-9, 300e-9, 1000e-9, 1090e-9);
}

}  // namespace

TEST_CASE(step_lag_of_a_first_order_response)
{
    // One fine LSB (640 ppm) slower, lag 40 ns
    const meas::StepLag slower = lag_of(lagged_edges(-640e-6, 40e-9, 0));
    CHECK_NEAR(slower.lag, 40e-9, 0.2e-9);
    CHECK_NEAR(slower.period_low, 10e-9, 1e-15);
    CHECK_NEAR(slower.period_high, 10e-9 / (1 - 640e-6), 1e-15);

    // A faster step gives the same lag, not its negative
    CHECK_NEAR(lag_of(lagged_edges(640e-6, 40e-9, 0)).lag, 40e-9, 0.2e-9);
}

TEST_CASE(step_lag_counts_dead_time_and_nothing_more)
{
    CHECK_NEAR(lag_of(lagged_edges(-640e-6, 0, 12e-9)).lag, 12e-9, 0.1e-9);
    CHECK_NEAR(lag_of(lagged_edges(-640e-6, 30e-9, 12e-9)).lag, 42e-9, 0.2e-9);
    CHECK_NEAR(lag_of(lagged_edges(-640e-6, 0, 0)).lag, 0.0, 0.05e-9);
}

TEST_CASE(step_lag_needs_a_step_and_full_windows)
{
    const std::vector<double> flat = lagged_edges(0, 0, 0);
    CHECK_THROWS(lag_of(flat));
    const std::vector<double> edges = lagged_edges(-640e-6, 40e-9, 0);
    CHECK_THROWS(meas::step_lag(edges, 201e-9, 215e-9, 300e-9, 1000e-9, 1090e-9));
    CHECK_THROWS(meas::step_lag(edges, 200e-9, 290e-9, 300e-9, 1001e-9, 1015e-9));
    CHECK_THROWS(meas::step_lag(edges, 200e-9, 290e-9, 1050e-9, 1000e-9, 1090e-9));
}
