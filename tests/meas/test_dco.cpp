// ------------------------------------------------------------------------
// test_dco.cpp  Tests of the dco bench's windows and start
// ------------------------------------------------------------------------

#include "dco.h"
#include "harness.h"
#include "signals.h"

using harness::contains;
using harness::Result;
using harness::run;
using signals::Signal;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// tap8 that runs at 80 MHz until 200 ns and at 100 MHz (800 MHz output)
// after it, with 30 ps edges
Signal tap8_settling(double late_period)
{
    std::vector<double> toggles;
    double rise = 5 * ns;
    while (rise < 400 * ns) {
        const double period = rise < 200 * ns ? 12.5 * ns : late_period;
        toggles.push_back(rise);
        toggles.push_back(rise + 0.5 * period);
        rise += period;
    }
    return signals::logic(toggles, 30 * ps, 400 * ns);
}

// vctl rising linearly from 0.5 V by 1 mV a ns
Signal vctl_ramp()
{
    return Signal{{0.0, 400 * ns}, {0.5, 0.9}};
}

meas::Trace trace_of(const Signal& signal)
{
    return meas::Trace{signal.time, signal.value};
}

}  // namespace

TEST_CASE(dco_window_reads_the_last_whole_periods)
{
    const Signal tap8 = tap8_settling(10 * ns);
    const Signal vctl = vctl_ramp();
    // Rising edges at 205, 215, ... so the last before 300 ns is 295 ns.
    const meas::DcoReading reading = meas::read_dco_window(trace_of(tap8), trace_of(vctl), {"on", 300 * ns, 0.6}, 4);
    CHECK_NEAR(reading.hz, 800e6, 1.0);
    CHECK_NEAR(reading.from_s, 255 * ns, 0.01 * ps);
    CHECK_NEAR(reading.to_s, 295 * ns, 0.01 * ps);
    CHECK_NEAR(reading.drift, 0.0, 1e-12);
    CHECK_NEAR(reading.vctl_v, 0.5 + 0.001 * 275, 1e-9);
}

TEST_CASE(dco_window_drift_is_the_halves_difference)
{
    // Periods of 10 ns and then 10.1 ns: halves of 20 ns and 20.2 ns
    std::vector<double> toggles;
    for (double rise : {100 * ns, 110 * ns, 120 * ns, 130.1 * ns, 140.2 * ns}) {
        toggles.push_back(rise);
        toggles.push_back(rise + 4 * ns);
    }
    const Signal tap8 = signals::logic(toggles, 30 * ps, 150 * ns);
    const meas::DcoReading reading =
        meas::read_dco_window(trace_of(tap8), trace_of(vctl_ramp()), {"up", 145 * ns, 0.6}, 4);
    CHECK_NEAR(reading.drift, 20.2 / 20.0 - 1.0, 1e-9);
    CHECK_NEAR(reading.hz, 8 * 4 / (40.2 * ns), 1.0);
}

TEST_CASE(dco_window_needs_its_edges)
{
    const Signal tap8 = tap8_settling(10 * ns);
    // Edges at 5, 17.5 and 30 ns only before 31 ns
    CHECK_THROWS(meas::read_dco_window(trace_of(tap8), trace_of(vctl_ramp()), {"on", 31 * ns, 0.6}, 4));
    CHECK_THROWS(meas::read_dco_window(trace_of(tap8), trace_of(vctl_ramp()), {"on", 300 * ns, 0.6}, 3));
}

TEST_CASE(dco_start_is_the_last_period_pair_off)
{
    const Signal tap8 = tap8_settling(10 * ns);
    const meas::DcoReading settled =
        meas::read_dco_window(trace_of(tap8), trace_of(vctl_ramp()), {"on", 300 * ns, 0.6}, 4);
    // The last 12.5 ns period starts at 192.5 ns, so the last pair that holds
    // it ends at 215 ns, and the pairs from 205 ns on are at 800 MHz.
    CHECK_NEAR(meas::start_time(trace_of(tap8), 0.6, settled, 1e-3), 215 * ns, 0.01 * ps);
}

TEST_CASE(dco_start_needs_a_start_in_the_record)
{
    // A clock settled from its first edge shows no start.
    const Signal tap8 = signals::logic(signals::clock_toggles(5 * ns, 10 * ns, 5 * ns, 300 * ns), 30 * ps, 300 * ns);
    const meas::DcoReading settled =
        meas::read_dco_window(trace_of(tap8), trace_of(vctl_ramp()), {"on", 290 * ns, 0.6}, 4);
    CHECK_THROWS(meas::start_time(trace_of(tap8), 0.6, settled, 1e-3));
}

TEST_CASE(dco_command_prints_each_window)
{
    const Signal tap8 = tap8_settling(10 * ns);
    const std::string path = signals::scratch("dco_wave.txt");
    signals::write_wrdata(path, {"v(tap8)", "v(vctl)"}, {tap8, vctl_ramp()});
    const Result result = run({"dco", path, "--window", "on:300e-9:1.2,up:350e-9:1.2", "--start", "on"});
    CHECK(result.status == 0);
    CHECK(contains(result.out, "f_on_mhz = 800\n"));
    CHECK(contains(result.out, "f_up_mhz = 800\n"));
    CHECK(contains(result.out, "start_us = 0.215\n"));
}

TEST_CASE(dco_command_refuses_bad_input)
{
    const Signal tap8 = tap8_settling(10 * ns);
    const std::string path = signals::scratch("dco_wave_bad.txt");
    signals::write_wrdata(path, {"v(tap8)", "v(vctl)"}, {tap8, vctl_ramp()});
    CHECK(run({"dco", path, "--window", "on:300e-9"}).status == 2);
    CHECK(run({"dco", path, "--window", "on:300e-9:1.2,on:350e-9:1.2"}).status == 2);
    CHECK(run({"dco", path, "--window", "on:300e-9:1.2", "--start", "off"}).status == 2);
    CHECK(run({"dco", signals::scratch("no_such_wave.txt"), "--window", "on:300e-9:1.2"}).status == 2);

    const std::string garbled = signals::scratch("dco_wave_garbled.txt");
    signals::write_text(garbled, "time v(tap8) v(vctl)\n0 0 0.5\n1e-9 x 0.5\n");
    CHECK(run({"dco", garbled, "--window", "on:1e-9:1.2"}).status == 2);
}
