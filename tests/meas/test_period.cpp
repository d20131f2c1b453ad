// ------------------------------------------------------------------------
// test_period.cpp  Tests of edges, period and window frequencies
// ------------------------------------------------------------------------

#include "harness.h"
#include "measure.h"
#include "signals.h"

using signals::Signal;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// 800 MHz clock at 30% duty with 30 ps edges, first rising edge at 1 ns
Signal clock_800()
{
    return signals::logic(signals::clock_toggles(1 * ns, 1250 * ps, 375 * ps, 40 * ns), 30 * ps, 40 * ns);
}

meas::Trace trace_of(const Signal& signal)
{
    return meas::Trace{signal.time, signal.value};
}

}  // namespace

// ------------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------------

TEST_CASE(rising_edges_are_rising)
{
    const Signal clock = clock_800();
    const std::vector<double> rising = meas::rising_edges(trace_of(clock), signals::mid);
    CHECK(rising.size() == 31);
    CHECK_NEAR(rising[0], 1 * ns, 0.01 * ps);
    CHECK_NEAR(rising[1], 1 * ns + 1250 * ps, 0.01 * ps);
}

TEST_CASE(falling_edges_are_falling)
{
    const Signal clock = clock_800();
    const std::vector<double> falling = meas::falling_edges(trace_of(clock), signals::mid);
    CHECK(falling.size() == 31);
    CHECK_NEAR(falling[0], 1 * ns + 375 * ps, 0.01 * ps);
}

TEST_CASE(crossing_is_interpolated_at_the_threshold)
{
    // A 30 ps edge crosses 0.3 V a quarter of the way up.
    const Signal clock = clock_800();
    const std::vector<double> rising = meas::rising_edges(trace_of(clock), 0.3);
    CHECK_NEAR(rising[0], 1 * ns - 7.5 * ps, 0.01 * ps);
}

TEST_CASE(value_is_interpolated_between_samples)
{
    const Signal clock = clock_800();
    CHECK_NEAR(meas::value_at(trace_of(clock), 1 * ns + 5 * ps), 0.8, 1e-9);
    CHECK_NEAR(meas::value_at(trace_of(clock), 1 * ns + 200 * ps), 1.2, 1e-9);
    CHECK_THROWS(meas::value_at(trace_of(clock), 41 * ns));
}

// ------------------------------------------------------------------------
// Period
// ------------------------------------------------------------------------

TEST_CASE(period_of_800_mhz_clock)
{
    const Signal clock = clock_800();
    const meas::Period period = meas::period_of(meas::rising_edges(trace_of(clock), signals::mid));
    CHECK(period.edges == 31);
    CHECK_NEAR(period.mean, 1250 * ps, 0.01 * ps);
    CHECK_NEAR(period.jitter, 0.0, 0.01 * ps);
}

TEST_CASE(period_jitter_of_alternating_periods)
{
    // 21 edges, so ten periods of 1200 ps and ten of 1300 ps
    std::vector<double> toggles;
    double rise = 1 * ns;
    for (int k = 0; k < 21; ++k) {
        toggles.push_back(rise);
        toggles.push_back(rise + 500 * ps);
        rise += k % 2 == 0 ? 1200 * ps : 1300 * ps;
    }
    const Signal clock = signals::logic(toggles, 30 * ps, 40 * ns);
    const meas::Period period = meas::period_of(meas::rising_edges(trace_of(clock), signals::mid));
    CHECK(period.edges == 21);
    CHECK_NEAR(period.mean, 1250 * ps, 0.01 * ps);
    CHECK_NEAR(period.jitter, 50 * ps, 0.01 * ps);
}

TEST_CASE(window_limits_the_edges)
{
    const Signal clock = clock_800();
    const std::vector<double> rising = meas::rising_edges(trace_of(clock), signals::mid);
    const std::vector<double> inside = meas::edges_between(rising, 2 * ns, 10 * ns);
    CHECK(inside.size() == 7);
    CHECK_NEAR(inside.front(), 1 * ns + 1250 * ps, 0.01 * ps);
    CHECK_NEAR(inside.back(), 1 * ns + 7 * 1250 * ps, 0.01 * ps);
}

TEST_CASE(two_edges_are_too_few)
{
    CHECK_THROWS(meas::period_of({1 * ns, 2 * ns}));
    CHECK_THROWS(meas::period_of({}));
}
