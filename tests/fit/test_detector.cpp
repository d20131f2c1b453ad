// ------------------------------------------------------------------------
// test_detector.cpp  Tests of the detector's offset and resolution
// ------------------------------------------------------------------------

#include "detector.h"
#include "edges.h"
#include "harness.h"

#include <cmath>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// bb of an arbiter that switches at 0.3 ps and regenerates with 20 ps,
// rising 40 ps slower than it falls
fit::Table arbiter(const std::vector<fit::SkewCycle>& cycles, double switch_s)
{
    std::vector<double> corner_t = {0.0}, corner_v = {0.0};
    bool high = false;
    for (const fit::SkewCycle& c : cycles) {
        const bool decision = c.skew_s > switch_s;
        if (decision == high)
            continue;
        const double later = c.ref_s + std::max(0.0, c.skew_s);
        const double delay = (decision ? 340 * ps : 300 * ps) -
                             20 * ps * std::log(std::fabs(c.skew_s - switch_s) / ps);
        corner_t.push_back(later + delay - 15 * ps);
        corner_v.push_back(high ? 1.2 : 0.0);
        corner_t.push_back(later + delay + 15 * ps);
        corner_v.push_back(decision ? 1.2 : 0.0);
        high = decision;
    }
    fit::Table table;
    table.path = "synthetic";
    std::vector<double>& bb = table.columns["v(bb)"];
    for (double t = 0; t <= cycles.back().ref_s + 20 * ns; t += 5 * ps) {
        table.time.push_back(t);
        bb.push_back(fit::value_at(corner_t, corner_v, t));
    }
    return table;
}

fit::SkewPlan plan()
{
    fit::SkewPlan plan;
    for (double skew : {-20.0, -5.0, -2.0, -1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0, 2.0, 5.0, 20.0})
        plan.skews_s.push_back(skew * ps);
    return plan;
}

}  // namespace

TEST_CASE(detector_offset_and_regeneration)
{
    const std::vector<fit::SkewCycle> cycles = fit::skew_cycles(plan());
    const fit::DetectorFit result = fit::fit_detector(arbiter(cycles, 0.3 * ps), "v(bb)", cycles, 1.2);
    CHECK(result.high_when_late);
    CHECK_NEAR(result.switch_skew_s, 0.3 * ps, 0.03 * ps);
    CHECK_NEAR(result.offset_s, -0.3 * ps, 0.03 * ps);
    CHECK_NEAR(result.regeneration_s, 20 * ps, 1 * ps);
}

TEST_CASE(detector_without_a_switch_fails)
{
    const std::vector<fit::SkewCycle> cycles = fit::skew_cycles(plan());
    CHECK_THROWS(fit::fit_detector(arbiter(cycles, 50 * ps), "v(bb)", cycles, 1.2));
}
