// ------------------------------------------------------------------------
// test_settle.cpp  Tests of the code step's settling time and overshoot
// ------------------------------------------------------------------------

#include "dco.h"
#include "harness.h"
#include "signals.h"

#include <cmath>
#include <functional>
#include <vector>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

constexpr double before_hz = 100e6;   // tap8
constexpr double step_at   = 300 * ns;
constexpr double end_at    = 900 * ns;

// tap8 edges for a frequency that moves by `step` (a fraction) at step_at
// along share(t since the step)
std::vector<double> step_edges(double step, const std::function<double(double)>& share,
                               double end_s = end_at)
{
    auto period = [=](double t) {
        const double moved = t > step_at ? step * share(t - step_at) : 0.0;
        return 1.0 / (before_hz * (1.0 + moved));
    };
    return signals::edges_of(period, 0, end_s, 1 * ps);
}

std::function<double(double)> first_order(double lag)
{
    return [=](double t) { return 1.0 - std::exp(-t / lag); };
}

// 100 ppm of the final frequency after a step of 1%: lag ln(100 / 1.01)
double first_order_settle(double lag, double step)
{
    return lag * std::log(std::fabs(step) / ((1.0 + step) * 100e-6));
}

}  // namespace

// A 60 ns lag crosses 100 ppm 275 ns after a 1% step. A window's mean is
// read at its centre, so the reading lies within a tap8 period or two of
// the crossing.
TEST_CASE(first_order_step_settles_at_its_crossing)
{
    const double lag = 60 * ns;
    const fit::StepSettling result =
        fit::settle_step(step_edges(-0.01, first_order(lag)), step_at, end_at, before_hz);
    const double expected = first_order_settle(lag, -0.01);
    CHECK(result.settle_s >= expected - 5 * ns);
    CHECK(result.settle_s <= expected + 15 * ns);
    CHECK(result.overshoot < 0.002);
    CHECK_NEAR(result.final_hz, 0.99 * before_hz, 1e-4 * before_hz);
}

TEST_CASE(step_up_and_step_down_settle_alike)
{
    const double lag = 40 * ns;
    const fit::StepSettling down =
        fit::settle_step(step_edges(-0.01, first_order(lag)), step_at, end_at, before_hz);
    const fit::StepSettling up =
        fit::settle_step(step_edges(0.01, first_order(lag)), step_at, end_at, before_hz);
    CHECK_NEAR(up.settle_s, down.settle_s, 10 * ns);
    CHECK(up.settle_s < first_order_settle(60 * ns, 0.01));
    CHECK(up.overshoot < 0.002);
}

// 1 - exp(-t/40 ns) cos(2 pi t / 200 ns) peaks 10.96% beyond the step at
// 78.6 ns. Four-period windows take about 6% of it off.
TEST_CASE(ringing_step_gives_its_overshoot_both_ways)
{
    auto ringing = [](double t) { return 1.0 - std::exp(-t / (40 * ns)) * std::cos(2 * M_PI * t / (200 * ns)); };
    for (double step : {-0.01, 0.01}) {
        const fit::StepSettling result = fit::settle_step(step_edges(step, ringing), step_at, end_at, before_hz);
        CHECK(result.overshoot > 0.095);
        CHECK(result.overshoot < 0.112);
        // the envelope 0.01 exp(-t/40 ns) is under 100 ppm from 184 ns
        CHECK(result.settle_s < 200 * ns);
        CHECK(result.settle_s > 100 * ns);
    }
}

TEST_CASE(slow_step_still_moving_at_the_end_fails)
{
    CHECK_THROWS(fit::settle_step(step_edges(-0.01, first_order(300 * ns)), step_at, end_at, before_hz));
}

// A 3% blip 90 to 70 ns before the end puts windows outside the band that
// overlap the last two, whose mean is the final frequency
TEST_CASE(band_left_near_the_end_fails)
{
    auto blip = [](double t) {
        const double since = t - (end_at - step_at - 90 * ns);
        return 1.0 - std::exp(-t / (30 * ns)) + (since > 0 && since < 20 * ns ? 0.03 : 0.0);
    };
    CHECK_THROWS(fit::settle_step(step_edges(-0.01, blip), step_at, end_at, before_hz));
}

TEST_CASE(short_record_and_missing_step_fail)
{
    const std::vector<double> edges = step_edges(-0.01, first_order(20 * ns));
    CHECK_THROWS(fit::settle_step(edges, step_at, step_at + 80 * ns, before_hz));
    CHECK_THROWS(fit::settle_step(edges, step_at, end_at, 0.0));
    const std::vector<double> flat = step_edges(0.0, first_order(20 * ns));
    CHECK_THROWS(fit::settle_step(flat, step_at, end_at, before_hz));
    CHECK_THROWS(fit::settle_step({}, step_at, end_at, before_hz));
}
