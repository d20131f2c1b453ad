// ------------------------------------------------------------------------
// test_lock.cpp  Tests of the lock measurement
// ------------------------------------------------------------------------

#include "harness.h"
#include "lock_signals.h"
#include "measure.h"

#include <cmath>

using signals::LockRun;
using signals::lock_signals;
using signals::measure_cycles;

namespace {

constexpr double ps = 1e-12;

LockRun steady(double error, bool bb)
{
    LockRun run;
    run.errors.assign(12, error);
    run.bb.assign(12, bb);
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

}  // namespace

// ------------------------------------------------------------------------
// Phase error and sampling
// ------------------------------------------------------------------------

TEST_CASE(late_fb_gives_positive_error)
{
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(steady(30 * ps, true)));
    CHECK(cycles.size() == 11);
    for (const meas::Cycle& cycle : cycles) {
        CHECK_NEAR(cycle.phase_error, 30 * ps, 0.01 * ps);
        CHECK(cycle.count == 8);
        CHECK(cycle.bb);
    }
    CHECK_NEAR(cycles[0].time, signals::ref_start + signals::ref_period, 0.01 * ps);
    CHECK(meas::transistor_cycles(cycles, 8, 5 * ps) == 11);
    CHECK(meas::lock_cycles(cycles, 8, 50 * ps) == 11);
    CHECK_NEAR(meas::rms_phase_error(cycles, 11), 30 * ps, 0.01 * ps);
}

TEST_CASE(early_fb_gives_negative_error)
{
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(steady(-30 * ps, false)));
    CHECK(cycles.size() == 11);
    for (const meas::Cycle& cycle : cycles)
        CHECK_NEAR(cycle.phase_error, -30 * ps, 0.01 * ps);
    CHECK(meas::transistor_cycles(cycles, 8, 5 * ps) == 11);
}

TEST_CASE(wrong_sign_of_bb_fails_at_once)
{
    const std::vector<meas::Cycle> late_low   = measure_cycles(lock_signals(steady(30 * ps, false)));
    const std::vector<meas::Cycle> early_high = measure_cycles(lock_signals(steady(-30 * ps, true)));
    CHECK(meas::transistor_cycles(late_low, 8, 5 * ps) == 0);
    CHECK(meas::transistor_cycles(early_high, 8, 5 * ps) == 0);
}

TEST_CASE(bb_is_read_at_falling_reference_edge)
{
    // bb changes 1 ns after each rising edge, so a read at the rising edge
    // would see the previous cycle's sign.
    std::vector<double> errors;
    for (int k = 0; k < 12; ++k)
        errors.push_back(k % 2 == 0 ? 20 * ps : -20 * ps);
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(from_errors(errors)));
    CHECK(cycles.size() == 11);
    for (std::size_t i = 0; i < cycles.size(); ++i) {
        CHECK_NEAR(cycles[i].phase_error, errors[i + 1], 0.01 * ps);
        CHECK(cycles[i].bb == (errors[i + 1] > 0));
        CHECK(cycles[i].count == 8);
    }
    CHECK(meas::transistor_cycles(cycles, 8, 5 * ps) == 11);
}

TEST_CASE(error_inside_resolution_takes_any_bb)
{
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(steady(3 * ps, false)));
    CHECK(meas::transistor_cycles(cycles, 8, 5 * ps) == 11);
    CHECK(meas::transistor_cycles(cycles, 8, 2 * ps) == 0);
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
// Counts
// ------------------------------------------------------------------------

TEST_CASE(count_one_short_is_caught)
{
    LockRun run = steady(30 * ps, true);
    run.short_cycle = 4;
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(run));
    CHECK(cycles.size() == 11);
    CHECK(cycles[2].count == 8);
    CHECK(cycles[3].count == 7);
    CHECK(cycles[4].count == 8);
    CHECK(meas::transistor_cycles(cycles, 8, 5 * ps) == 3);
    CHECK(meas::lock_cycles(cycles, 8, 50 * ps) == 7);
}

TEST_CASE(count_follows_n)
{
    LockRun run = steady(30 * ps, true);
    run.n = 13;
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(run));
    CHECK(cycles.size() == 11);
    CHECK(cycles[5].count == 13);
    CHECK(meas::transistor_cycles(cycles, 13, 5 * ps) == 11);
    CHECK(meas::transistor_cycles(cycles, 12, 5 * ps) == 0);
}

// ------------------------------------------------------------------------
// First and last runs
// ------------------------------------------------------------------------

TEST_CASE(lock_cycles_count_from_the_end)
{
    std::vector<double> errors(7, 200 * ps);
    for (const double error : {12.0, -4.0, 12.0, -4.0, 12.0})
        errors.push_back(error * ps);
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(from_errors(errors)));
    const std::size_t locked = meas::lock_cycles(cycles, 8, 50 * ps);
    CHECK(locked == 5);
    CHECK_NEAR(cycles.back().phase_error, 12 * ps, 0.01 * ps);
    CHECK_NEAR(meas::rms_phase_error(cycles, locked), std::sqrt(464.0 / 5) * ps, 0.01 * ps);
}

TEST_CASE(lock_cycles_end_with_a_large_error)
{
    std::vector<double> errors;
    for (const double error : {12.0, -4.0, 12.0, -4.0, 12.0})
        errors.push_back(error * ps);
    errors.resize(12, 200 * ps);
    const std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(from_errors(errors)));
    CHECK(meas::lock_cycles(cycles, 8, 50 * ps) == 0);
    CHECK_NEAR(cycles.back().phase_error, 200 * ps, 0.01 * ps);
    CHECK_THROWS(meas::rms_phase_error(cycles, 0));
}

TEST_CASE(transistor_cycles_stop_at_first_bad_bb)
{
    LockRun early_bad = steady(30 * ps, true);
    early_bad.bb[1] = false;
    LockRun late_bad = steady(30 * ps, true);
    late_bad.bb[11] = false;
    LockRun middle_bad = steady(30 * ps, true);
    middle_bad.bb[6] = false;

    CHECK(meas::transistor_cycles(measure_cycles(lock_signals(early_bad)), 8, 5 * ps) == 0);
    CHECK(meas::transistor_cycles(measure_cycles(lock_signals(late_bad)), 8, 5 * ps) == 10);
    CHECK(meas::transistor_cycles(measure_cycles(lock_signals(middle_bad)), 8, 5 * ps) == 5);
}
