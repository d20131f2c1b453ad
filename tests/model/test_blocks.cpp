// ------------------------------------------------------------------------
// test_blocks.cpp  Dividers and detector
// ------------------------------------------------------------------------

#include "detector.h"
#include "divider.h"
#include "harness.h"

using namespace model;

TEST_CASE(divider_counts_n_and_eight)
{
    for (int n : {8, 13, 16}) {
        Divider divider;
        divider.set_n(n);
        divider.set_restart(true);
        for (int i = 0; i < 5; i++)
            divider.osc_edge();
        divider.set_restart(false);

        std::vector<int> fb, tap8;
        for (int edge = 1; edge <= 200; edge++) {
            Divider::Edges edges = divider.osc_edge();
            if (edges.fb_rise)
                fb.push_back(edge);
            if (edges.tap8_rise)
                tap8.push_back(edge);
        }
        CHECK(fb.size() >= 10);
        for (size_t i = 1; i < fb.size(); i++)
            CHECK(fb[i] - fb[i - 1] == n);
        for (size_t i = 1; i < tap8.size(); i++)
            CHECK(tap8[i] - tap8[i - 1] == 8);

        // div2 rose on the fifth edge, so the seventh samples restart low
        // and fb is the Nth edge after it
        CHECK(fb[0] == 2 + n);
    }
}

TEST_CASE(detector_sign_and_offset)
{
    Params p{};
    p.bbpfd_sigma_s = 0.0;
    Random random(1);
    Detector detector(p, random);

    // fb 5 ps late: bb high, in either order of arrival
    detector.ref_edge(0.0);
    CHECK(detector.fb_edge(5e-12).bb);
    detector.fb_edge(10.0);
    CHECK(!detector.ref_edge(10.0 + 5e-12).bb);

    // A 7 ps offset turns a 5 ps lead of fb into bb high
    p.bbpfd_offset_s = 7e-12;
    detector.fb_edge(20.0);
    CHECK(detector.ref_edge(20.0 + 5e-12).bb);
    detector.fb_edge(30.0);
    CHECK(!detector.ref_edge(30.0 + 9e-12).bb);

    // Two ref edges before fb: ref leads
    detector.ref_edge(40.0);
    detector.ref_edge(40.0 + 20e-9);
    CHECK(detector.fb_edge(40.0 + 30e-9).bb);
}

// fb one sigma late gives bb high with probability 0.841
TEST_CASE(detector_metastable_probability)
{
    Params p{};
    p.bbpfd_sigma_s = 2e-12;
    Random random(5);
    Detector detector(p, random);
    int high = 0, trials = 40000;
    for (int i = 0; i < trials; i++) {
        detector.ref_edge(i * 20e-9);
        high += detector.fb_edge(i * 20e-9 + 2e-12).bb;
    }
    CHECK_NEAR(double(high) / trials, 0.8413, 0.01);
}
