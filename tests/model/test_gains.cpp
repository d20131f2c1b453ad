// ------------------------------------------------------------------------
// test_gains.cpp  Final gains from the jitter transfer's margins
// ------------------------------------------------------------------------

#include "gains.h"
#include "harness.h"
#include "params.h"
#include "tracking.h"

using namespace model;

namespace {

Params design(const char* corner)
{
    return load_params(harness::case_folder() + "/design_" + corner + ".params");
}

}  // namespace

// At the walk gain the fast design file reads 2.90 MHz at N = 12, inside
// 3 MHz but not inside 2.7, so a lower K_P is chosen and K_I follows it.
TEST_CASE(gains_leave_the_walk_where_the_margin_needs_it)
{
    const Params p = design("fast");
    const GainChoice choice = choose_gains(p, 1);
    CHECK(choice.kept);
    CHECK(choice.share < 0.95);
    CHECK(choice.share > 0.75);
    CHECK(choice.greatest_hz <= 2.7e6);
    CHECK(choice.least_hz >= 0.55e6);
    CHECK(choice.ki == choice.kp / 2);
}

// The typical design file keeps both margins at the walk gain itself
TEST_CASE(gains_stay_at_the_walk_where_the_margin_holds)
{
    const Params p = design("tt");
    const GainChoice choice = choose_gains(p, 1);
    CHECK(choice.kept);
    CHECK(choice.kp == tracking_gains(p).kp);
    CHECK(choice.greatest_hz <= 2.7e6);
    CHECK(choice.least_hz >= 0.55e6);
}
