// ------------------------------------------------------------------------
// test_loop_gain.cpp  Tests of the FLL loop gain and the ring gain
// ------------------------------------------------------------------------

#include "harness.h"
#include "loop_gain.h"
#include "signals.h"
#include "waveform.h"

#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>

using signals::scratch;

namespace {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

// K (1 + s/z) / (s (1 + s/p1) (1 + s/p2)), roots in Hz
Complex known_loop(double hz, double k, double zero_hz, double pole1_hz, double pole2_hz)
{
    const Complex s(0.0, 2.0 * pi * hz);
    return k * (1.0 + s / (2.0 * pi * zero_hz)) /
           (s * (1.0 + s / (2.0 * pi * pole1_hz)) * (1.0 + s / (2.0 * pi * pole2_hz)));
}

std::vector<meas::LoopPoint> known_points(double k, double zero_hz, double pole1_hz, double pole2_hz)
{
    std::vector<meas::LoopPoint> points;
    for (int n = 0; n <= 160; ++n) {
        const double hz = 1e4 * std::pow(10.0, n / 40.0);
        points.push_back(meas::LoopPoint{hz, known_loop(hz, k, zero_hz, pole1_hz, pole2_hz)});
    }
    return points;
}

// The table as the bench writes it: frequency, dB, unwrapped degrees
std::string write_loop(const std::string& name, const std::vector<meas::LoopPoint>& points)
{
    const std::string path = scratch(name);
    std::ofstream file(path);
    file << " frequency       gain_db         phase_deg\n";
    double previous = 0.0;
    bool first = true;
    for (const meas::LoopPoint& point : points) {
        double degrees = std::arg(point.gain) * 180.0 / pi;
        if (!first)
            degrees += 360.0 * std::round((previous - degrees) / 360.0);
        previous = degrees;
        first = false;
        char row[96];
        std::snprintf(row, sizeof row, " %.10e %.10e %.10e\n", point.hz, 20.0 * std::log10(std::abs(point.gain)),
                      degrees);
        file << row;
    }
    return path;
}

double figure(const std::string& out, const std::string& name)
{
    const std::string key = name + " = ";
    const std::size_t at = out.find(key);
    if (at == std::string::npos || (at > 0 && out[at - 1] != '\n'))
        return std::nan("");
    return std::stod(out.substr(at + key.size()));
}

}  // namespace

// ------------------------------------------------------------------------
// Margins
// ------------------------------------------------------------------------

TEST_CASE(integrator_crosses_at_its_gain)
{
    // K/s with K = 2 pi 3 MHz crosses at 3 MHz with 90 degrees, and a 100
    // MHz tap8 holds for 5 ns, 5.4 degrees there.
    const std::vector<meas::LoopPoint> points = known_points(2.0 * pi * 3e6, 1e12, 1e12, 40e6);
    const meas::Margins margins = meas::loop_margins(points, 100e6);
    CHECK_NEAR(margins.crossover_hz, 3e6, 0.01e6);
    CHECK_NEAR(margins.phase_margin_deg, 90.0 - std::atan(3.0 / 40.0) * 180.0 / pi, 0.1);
    CHECK_NEAR(margins.hold_deg, 5.4, 0.05);
    CHECK_NEAR(margins.phase_margin_hold_deg, margins.phase_margin_deg - 5.4, 0.05);
}

TEST_CASE(second_pole_takes_its_phase)
{
    // A pole at the crossover takes 45 degrees, so the margin is 45 less
    // the hold and the far pole.
    const double k = 2.0 * pi * 2e6 * std::sqrt(2.0);
    const meas::Margins margins = meas::loop_margins(known_points(k, 1e12, 2e6, 1e12), 100e6);
    CHECK_NEAR(margins.crossover_hz, 2e6, 0.03e6);
    CHECK_NEAR(margins.phase_margin_deg, 45.0, 0.5);
}

TEST_CASE(gain_margin_where_the_phase_reaches_minus_180)
{
    // Two poles at 10 MHz: without hold the phase reaches -180 at 10 MHz,
    // where |L| = K/(2 pi 10 MHz)/2.
    const double k = 2.0 * pi * 2e6;
    const std::vector<meas::LoopPoint> points = known_points(k, 1e12, 10e6, 10e6);
    const meas::Margins margins = meas::loop_margins(points, 1e12);
    CHECK_NEAR(margins.gain_margin_db, 20.0 * std::log10(10.0 * 2.0 / 2.0), 0.2);
}

TEST_CASE(no_crossing_fails)
{
    const std::vector<meas::LoopPoint> points = known_points(2.0 * pi * 1e3, 1e12, 1e12, 1e12);
    CHECK_THROWS(meas::loop_margins(points, 100e6));
}

// ------------------------------------------------------------------------
// Fit
// ------------------------------------------------------------------------

TEST_CASE(fit_finds_the_known_roots)
{
    const std::vector<meas::LoopPoint> points = known_points(2.0 * pi * 3e6, 6e6, 9e6, 15e6);
    const meas::RationalFit fit = meas::fit_loop_gain(points, 20e6, 1, 2);
    CHECK(fit.error < 1e-6);
    CHECK(fit.zeros.size() == 1);
    CHECK(fit.poles.size() == 2);
    CHECK_NEAR(fit.zeros[0].hz, 6e6, 1e3);
    CHECK_NEAR(fit.poles[0].hz, 9e6, 1e3);
    CHECK_NEAR(fit.poles[1].hz, 15e6, 1e3);
}

TEST_CASE(fit_keeps_a_right_half_plane_zero_negative)
{
    // 1 - s/z instead of 1 + s/z
    std::vector<meas::LoopPoint> points = known_points(2.0 * pi * 3e6, 1e12, 9e6, 15e6);
    for (meas::LoopPoint& point : points)
        point.gain *= 1.0 - Complex(0.0, point.hz / 5e6);
    const meas::RationalFit fit = meas::fit_loop_gain(points, 20e6, 1, 2);
    CHECK(fit.zeros.size() == 1);
    CHECK_NEAR(fit.zeros[0].hz, -5e6, 1e3);
}

TEST_CASE(fit_names_a_complex_pair_once)
{
    // 1/(1 + s/(Q w0) + (s/w0)^2) with f0 = 12 MHz and Q = 2
    std::vector<meas::LoopPoint> points = known_points(2.0 * pi * 3e6, 1e12, 1e12, 1e12);
    for (meas::LoopPoint& point : points) {
        const Complex x(0.0, point.hz / 12e6);
        point.gain /= 1.0 + x / 2.0 + x * x;
    }
    const meas::RationalFit fit = meas::fit_loop_gain(points, 20e6, 0, 2);
    CHECK(fit.poles.size() == 1);
    CHECK_NEAR(fit.poles[0].hz, 12e6, 1e3);
    CHECK_NEAR(fit.poles[0].q, 2.0, 1e-3);
}

// ------------------------------------------------------------------------
// Ring gain
// ------------------------------------------------------------------------

TEST_CASE(ring_gain_between_two_levels)
{
    // 700 MHz at 0.5 V and 900 MHz at 0.55 V: 800 MHz at 0.525 V, and a
    // slope of 4 GHz/V over 800 MHz is 5 per volt.
    const meas::RingGain gain = meas::ring_gain({0.45, 0.5, 0.55, 0.6}, {500e6, 700e6, 900e6, 1000e6}, 800e6);
    CHECK_NEAR(gain.control_v, 0.525, 1e-9);
    CHECK_NEAR(gain.per_v, 5.0, 1e-9);
}

TEST_CASE(ring_gain_falling_ladder_keeps_its_sign)
{
    const meas::RingGain gain = meas::ring_gain({0.6, 0.55, 0.5}, {1000e6, 900e6, 700e6}, 800e6);
    CHECK_NEAR(gain.control_v, 0.525, 1e-9);
    CHECK_NEAR(gain.per_v, 5.0, 1e-9);
}

TEST_CASE(ring_gain_outside_or_not_monotonic_fails)
{
    const std::vector<double> two_volts = {0.5, 0.55}, two_hz = {700e6, 750e6};
    const std::vector<double> three_volts = {0.5, 0.55, 0.6}, bent_hz = {700e6, 900e6, 850e6};
    const std::vector<double> one_volt = {0.5}, one_hz = {700e6};
    CHECK_THROWS(meas::ring_gain(two_volts, two_hz, 800e6));
    CHECK_THROWS(meas::ring_gain(three_volts, bent_hz, 800e6));
    CHECK_THROWS(meas::ring_gain(one_volt, one_hz, 700e6));
}

// ------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------

TEST_CASE(cli_loop_gain_prints_margins_and_roots)
{
    const std::string path = write_loop("loop_known.txt", known_points(2.0 * pi * 3e6, 6e6, 9e6, 15e6));
    const harness::Result result = harness::run({"loop-gain", path, "--db", "gain_db", "--phase", "phase_deg",
                                                 "--tap8-hz", "100e6", "--zeros", "1", "--poles", "2"});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result.out, "zero_1_mhz"), 6.0, 0.01);
    CHECK_NEAR(figure(result.out, "pole_1_mhz"), 9.0, 0.01);
    CHECK_NEAR(figure(result.out, "pole_2_mhz"), 15.0, 0.01);
    CHECK(figure(result.out, "phase_margin_hold_deg") < figure(result.out, "phase_margin_deg"));
}

TEST_CASE(cli_loop_gain_poor_fit_fails)
{
    // Three poles fitted with one: the error is far above 5%.
    const std::string path = write_loop("loop_poor.txt", known_points(2.0 * pi * 3e6, 1e12, 4e6, 6e6));
    const harness::Result result = harness::run({"loop-gain", path, "--db", "gain_db", "--phase", "phase_deg",
                                                 "--tap8-hz", "100e6", "--zeros", "0", "--poles", "1"});
    CHECK(result.status == 2);
    CHECK(result.out.empty());
}

TEST_CASE(cli_loop_gain_garbled_or_missing_fails)
{
    const std::string garbled = scratch("loop_garbled.txt");
    signals::write_text(garbled, " frequency gain_db phase_deg\n 1e4 40 -90\n 2e4 x -90\n");
    for (const std::string& path : {garbled, scratch("no_such_loop.txt")}) {
        const harness::Result result =
            harness::run({"loop-gain", path, "--db", "gain_db", "--phase", "phase_deg", "--tap8-hz", "100e6"});
        CHECK(result.status == 2);
        CHECK(result.out.empty());
    }
}
