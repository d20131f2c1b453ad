// ------------------------------------------------------------------------
// test_loop.cpp  Closed loop: DSM mean and restart timing
// ------------------------------------------------------------------------

#include "harness.h"
#include "session.h"

#include <cmath>

using namespace model;

// A noiseless loop locked at 800 MHz holds a fine code between two
// integers. Over a long run fine + dsm must average the exact fractional
// code that gives T_ref / 16, since every fine bit is a binary multiple
// of the dsm weight.
TEST_CASE(dsm_mean_over_long_run)
{
    Params p = load_params(harness::case_folder() + "/design_tt.params");
    Session session(p, 1, false);
    StartOptions start;
    start.n          = 16;
    start.search     = false;
    start.auto_trim  = false;
    session.start(start);

    Loop& loop = session.loop;
    StartResult result = session.run_to_ready(100e-6);
    CHECK(result.ready);
    loop.run_until(loop.time_s() + 20e-6);

    // Weighted by the time each code is held at the core. Sampling at osc
    // edges would not do: a code change lands within femtoseconds of an
    // edge, on one side or the other depending on the code.
    double from = loop.time_s();
    double sum = 0.0, last_s = from;
    DcoCode last = loop.core_code();
    loop.on_code_arrival = [&] {
        sum += (loop.time_s() - last_s) * (last.fine + last.dsm);
        last_s = loop.time_s();
        last   = loop.core_code();
    };
    loop.run_until(from + 200e-6);
    loop.on_code_arrival = nullptr;
    sum += (loop.time_s() - last_s) * (last.fine + last.dsm);
    double mean = sum / (loop.time_s() - from);
    CHECK(session.check_phase(lock_check_cycles).locked);
    CHECK(!session.slipped_since(from));

    DcoCode code = loop.core_code();
    double base = p.period_base_s + p.period_coarse_bit_s[1] * (code.coarse >> 1 & 1)
                + p.period_coarse_bit_s[0] * (code.coarse & 1);
    for (int i = 2; i < 5; i++)
        base += p.period_coarse_bit_s[i] * (code.coarse >> i & 1);
    double expected = (1.0 / (16 * p.ref_hz) - base) / p.period_dsm_s;
    CHECK(code.coarse == 2);
    CHECK_NEAR(mean, expected, 0.005);
}

// fb first rises N + 1 or N + 2 osc edges after restart falls, so at lock
// speed the first fb lags the next reference edge by 0 to 2 output periods
TEST_CASE(restart_offset_within_two_periods)
{
    Params p = load_params(harness::case_folder() + "/design_tt.params");
    for (int seed = 1; seed <= 4; seed++) {
        Session session(p, seed, false);
        StartOptions start;
        start.n         = 16;
        start.search    = false;
        start.auto_trim = false;
        session.start(start);
        Loop& loop = session.loop;
        loop.run_until(60e-6, [&] { return !loop.fb_edges.empty(); });
        CHECK(!loop.fb_edges.empty());
        if (loop.fb_edges.empty())
            continue;
        const FbEdge& first = loop.fb_edges.front();
        double lag = first.time_s - loop.reference().nominal_s(first.ref_index);
        CHECK(lag > 0.0 && lag <= 2.0 * 1.25e-9 + 5e-12);
    }
}
