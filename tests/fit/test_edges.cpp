// ------------------------------------------------------------------------
// test_edges.cpp  Tests of crossings and periods
// ------------------------------------------------------------------------

#include "edges.h"
#include "harness.h"
#include "signals.h"

#include <cmath>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

}  // namespace

TEST_CASE(sine_period_between_samples)
{
    // 812.3 MHz sampled every 7 ps, so no crossing falls on a sample
    const double period = 1.0 / 812.3e6;
    std::vector<double> time, value;
    for (double t = 0.0; t < 40 * ns; t += 7 * ps) {
        time.push_back(t);
        value.push_back(0.6 + 0.6 * std::sin(2 * M_PI * t / period + 0.3));
    }
    const std::vector<double> edges = fit::rising_edges(time, value, 0.6);
    CHECK(edges.size() > 30);
    CHECK_NEAR(fit::period_before(edges, 40 * ns, 24), period, 1e-6 * period);
    const double first = (2 * M_PI - 0.3) / (2 * M_PI) * period;
    CHECK_NEAR(edges[0], first, 0.01 * ps);
}

TEST_CASE(window_without_enough_cycles_fails)
{
    const std::vector<double> edges = {1 * ns, 2 * ns, 3 * ns};
    CHECK_NEAR(fit::period_before(edges, 3.5 * ns, 2), 1 * ns, 1e-18);
    CHECK_THROWS(fit::period_before(edges, 3.5 * ns, 3));
}

TEST_CASE(mean_of_a_ramp)
{
    const std::vector<double> time  = {0, 1, 2, 3};
    const std::vector<double> value = {0, 1, 2, 3};
    CHECK_NEAR(fit::mean_between(time, value, 0.5, 2.5), 1.5, 1e-12);
}
