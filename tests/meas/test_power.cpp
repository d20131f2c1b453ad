// ------------------------------------------------------------------------
// test_power.cpp  Tests of the mean supply power
// ------------------------------------------------------------------------

#include "harness.h"
#include "measure.h"

#include <vector>

namespace {

constexpr double ns = 1e-9;
constexpr double ma = 1e-3;

double power_of(const std::vector<double>& time, const std::vector<double>& current,
                double from, double to)
{
    return meas::mean_power(meas::Trace{time, current}, 1.2, from, to);
}

}  // namespace

TEST_CASE(constant_supply_current)
{
    const std::vector<double> time    = {0, 100 * ns};
    const std::vector<double> current = {-2 * ma, -2 * ma};
    CHECK_NEAR(power_of(time, current, 10 * ns, 90 * ns), 2.4e-3, 1e-12);
}

TEST_CASE(current_into_the_source_is_negative_power)
{
    const std::vector<double> time    = {0, 100 * ns};
    const std::vector<double> current = {1 * ma, 1 * ma};
    CHECK_NEAR(power_of(time, current, 0, 100 * ns), -1.2e-3, 1e-12);
}

TEST_CASE(step_on_a_non_uniform_grid)
{
    // 500 samples at 1 mA and 11 at 3 mA, so a plain sample mean reads about 1.06 mA.
    std::vector<double> time;
    std::vector<double> current;
    for (int k = 0; k <= 500; ++k) {
        time.push_back(k * 0.1 * ns);
        current.push_back(-1 * ma);
    }
    for (int k = 0; k <= 10; ++k) {
        time.push_back(k == 0 ? 50 * ns + 1e-12 : 50 * ns + k * 5 * ns);
        current.push_back(-3 * ma);
    }
    const double charge = 1 * ma * 50 * ns + 2 * ma * 1e-12 + 3 * ma * (50 * ns - 1e-12);
    CHECK_NEAR(power_of(time, current, 0, 100 * ns), 1.2 * charge / (100 * ns), 1e-12);
}

TEST_CASE(window_cuts_inside_samples)
{
    // Linear ramp to 1 mA, so the mean over 10 to 70 ns is the value at 40 ns.
    const std::vector<double> time    = {0, 40 * ns, 100 * ns};
    const std::vector<double> current = {0, -0.4 * ma, -1 * ma};
    CHECK_NEAR(power_of(time, current, 10 * ns, 70 * ns), 1.2 * 0.4 * ma, 1e-12);
    CHECK_NEAR(power_of(time, current, 50 * ns, 100 * ns), 1.2 * 0.75 * ma, 1e-12);
    CHECK_NEAR(power_of(time, current, 0, 50 * ns), 1.2 * 0.25 * ma, 1e-12);
}

TEST_CASE(bad_power_window_fails)
{
    const std::vector<double> time    = {0, 100 * ns};
    const std::vector<double> current = {-1 * ma, -1 * ma};
    CHECK_THROWS(power_of(time, current, 70 * ns, 10 * ns));
    CHECK_THROWS(power_of(time, current, 10 * ns, 10 * ns));
    CHECK_THROWS(power_of(time, current, 10 * ns, 120 * ns));
    CHECK_THROWS(power_of(time, current, -1 * ns, 50 * ns));
}
