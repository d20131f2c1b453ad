// ------------------------------------------------------------------------
// test_ring.cpp  Tests of pushing, kicks and ring noise
// ------------------------------------------------------------------------

#include "harness.h"
#include "ring.h"
#include "signals.h"

#include <cmath>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double fc = 1e-15;

}  // namespace

// ------------------------------------------------------------------------
// Pushing
// ------------------------------------------------------------------------

TEST_CASE(pushing_is_the_slope_of_frequency_on_supply)
{
    // 800 MHz at 1.2 V, 2.5 per volt, supply 1.2, 1.188 and 1.212 V
    auto period = [](double t) {
        const double v = t < 40 * ns ? 1.2 : t < 70 * ns ? 1.188 : 1.212;
        return 1.0 / (800e6 * (1 + 2.5 * (v - 1.2)));
    };
    const std::vector<double> edges = signals::edges_of(period, 0, 100 * ns, 0.5 * ps);
    const fit::Pushing pushing =
        fit::fit_pushing(edges, {{40 * ns, 1.2}, {70 * ns, 1.188}, {100 * ns, 1.212}}, 16, 2e-4);
    CHECK_NEAR(pushing.frequency_hz, 800e6, 0.01e6);
    CHECK_NEAR(pushing.per_v, 2.5, 0.01);
}

TEST_CASE(drifting_ring_fails_pushing)
{
    auto period = [](double t) { return 1.25 * ns * (1 + 0.002 * t / (10 * ns)); };
    const std::vector<double> edges = signals::edges_of(period, 0, 100 * ns, 0.5 * ps);
    CHECK_THROWS(fit::fit_pushing(edges, {{40 * ns, 1.2}, {70 * ns, 1.188}, {100 * ns, 1.212}}, 16, 2e-4));
}

// ------------------------------------------------------------------------
// Kicks
// ------------------------------------------------------------------------

TEST_CASE(kicks_give_the_shift_they_leave)
{
    // A kick at phase p delays every later edge by (1 + sin 2 pi p) ps.
    const double period = 1.25 * ns;
    fit::KickTrain train{20.01 * ns, (10 + 1.0 / 12) * period, 12, 0.5 * fc};
    std::vector<double> edges;
    double delay = 0.0;
    std::size_t next_kick = 0;
    for (int n = 0; n < 200; ++n) {
        const double nominal = 0.3 * ns + n * period;
        while (next_kick < train.count &&
               train.first_s + next_kick * train.spacing_s < nominal + delay) {
            const double t = train.first_s + next_kick * train.spacing_s;
            const double phase = std::fmod(t - (0.3 * ns + delay), period) / period;
            delay += (1 + std::sin(2 * M_PI * phase)) * ps;
            ++next_kick;
        }
        edges.push_back(nominal + delay);
    }
    const std::vector<fit::Kick> kicks = fit::fit_kicks(edges, train);
    CHECK(kicks.size() == 12);
    for (const fit::Kick& k : kicks)
        CHECK_NEAR(k.shift_s, (1 + std::sin(2 * M_PI * k.phase)) * ps, 0.01 * ps);
    CHECK_NEAR(kicks[0].sensitivity_s_per_c, kicks[0].shift_s / (0.5 * fc), 1e-6);
}

// ------------------------------------------------------------------------
// Noise
// ------------------------------------------------------------------------

TEST_CASE(white_noise_gives_its_period_jitter)
{
    // h = 2000 s/C everywhere and 1e-22 A^2/Hz: sigma^2 = 3 T h^2 S / 2
    const std::vector<fit::Kick> kicks = {{0.1, 0, 2000}, {0.6, 0, 2000}};
    std::vector<fit::NoisePoint> points;
    for (int j = 0; j < 8; ++j)
        points.push_back({j / 8.0, 1e-22, 0.0});
    const fit::RingNoise noise = fit::combine_noise(kicks, points, 1.25 * ns, 3);
    CHECK_NEAR(noise.period_jitter_s, std::sqrt(3 * 1.25 * ns * 2000.0 * 2000 * 1e-22 / 2), 1e-18);
    CHECK_NEAR(noise.flicker_corner_hz, 0.0, 1e-9);
}

TEST_CASE(flicker_corner_of_a_flat_sensitivity)
{
    const std::vector<fit::Kick> kicks = {{0.25, 0, 1000}, {0.75, 0, 1000}};
    const std::vector<fit::NoisePoint> points = {{0.0, 1e-22, 1e-16}, {0.5, 1e-22, 1e-16}};
    CHECK_NEAR(fit::combine_noise(kicks, points, 1.25 * ns, 3).flicker_corner_hz, 1e6, 1.0);
}

TEST_CASE(odd_sensitivity_cancels_flicker)
{
    const std::vector<fit::Kick> kicks = {{0.25, 0, 1000}, {0.75, 0, -1000}};
    std::vector<fit::NoisePoint> points;
    for (int j = 0; j < 8; ++j)
        points.push_back({j / 8.0, 1e-22, 1e-16});
    CHECK(fit::combine_noise(kicks, points, 1.25 * ns, 3).flicker_corner_hz < 1e-6);
}

TEST_CASE(noise_point_splits_white_and_flicker)
{
    fit::Table spectrum;
    spectrum.path = "synthetic";
    std::vector<double>& density = spectrum.columns["onoise_spectrum"];
    for (double f = 1e3; f <= 1e9; f *= 10) {
        spectrum.time.push_back(f);
        density.push_back(std::sqrt(4e-22 + 1e-16 / f));
    }
    const fit::NoisePoint point = fit::noise_point(spectrum, 0.25, 1e8);
    CHECK_NEAR(point.white_a2_per_hz, 4e-22 + 1e-24, 1e-27);
    CHECK_NEAR(point.flicker_a2, 1e-16, 1e-18);
}
