// ------------------------------------------------------------------------
// test_cli.cpp  Tests of the suitra_meas command line
// ------------------------------------------------------------------------

#include "cli.h"
#include "harness.h"
#include "lock.h"
#include "lock_signals.h"
#include "signals.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

using harness::contains;
using harness::Result;
using harness::run;
using signals::case_file;
using signals::scratch;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// Every line of out must read "name = number".
std::map<std::string, double> figures_of(const std::string& out)
{
    std::map<std::string, double> figures;
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find(" = ");
        CHECK(equals != std::string::npos);
        const std::string number = line.substr(equals + 3);
        char* end = nullptr;
        const double value = std::strtod(number.c_str(), &end);
        CHECK(!number.empty() && *end == '\0');
        figures[line.substr(0, equals)] = value;
    }
    return figures;
}

void check_failed(const Result& result, const std::string& message)
{
    harness::check(result.status == 2, "exit status 2 for: " + message, __FILE__, __LINE__);
    harness::check(result.out.empty(), "no figure for: " + message, __FILE__, __LINE__);
    harness::check(contains(result.err, message), "error names: " + message, __FILE__, __LINE__);
}

// 400 MHz up to 100 ns, then 800 MHz, or the other way round
std::string write_frequency_step(const std::string& name, bool rising)
{
    std::vector<double> toggles;
    const double first  = rising ? 2.5 * ns : 1.25 * ns;
    const double second = rising ? 1.25 * ns : 2.5 * ns;
    for (double t = 1 * ns; t < 99 * ns; t += first) {
        toggles.push_back(t);
        toggles.push_back(t + first / 2);
    }
    for (double t = 100.5 * ns; t < 199 * ns; t += second) {
        toggles.push_back(t);
        toggles.push_back(t + second / 2);
    }
    const std::string path = scratch(name);
    signals::write_wrdata(path, {"v(osc)"}, {signals::logic(toggles, 30 * ps, 200 * ns)});
    return path;
}

std::string write_lock(const std::string& name, int fb_edges)
{
    signals::LockRun run;
    for (int k = 0; k < 6; ++k)
        run.errors.push_back(-150 * ps);
    for (const double error : {12.0, -4.0, 12.0, -4.0, 12.0, -4.0})
        run.errors.push_back(error * ps);
    run.errors.resize(fb_edges);
    run.tail = 15 * ns + (12 - fb_edges) * signals::ref_period;
    for (const double error : run.errors)
        run.bb.push_back(error > 0);

    const signals::LockSignals lock = signals::lock_signals(run);
    const std::string path = scratch(name);
    signals::write_wrdata(path, {"v(ref)", "v(xdut.fb)", "v(xdut.osc)", "v(xdut.bb)"},
                          {lock.ref, lock.fb, lock.osc, lock.bb});

    std::ostringstream codes;
    codes << "time_s tracking word_lsb\n";
    codes.precision(12);
    for (const meas::CodeRecord& record : signals::code_records(run))
        codes << record.time << ' ' << (record.tracking ? 1 : 0) << ' ' << record.word << '\n';
    signals::write_text(path + ".codes", codes.str());
    return path;
}

std::vector<std::string> lock_args(const std::string& path, const std::string& band_ps)
{
    return {"lock", path, "--ref", "v(ref)", "--fb", "v(xdut.fb)", "--osc", "v(xdut.osc)",
            "--bb", "v(xdut.bb)", "--n", "8", "--threshold", "0.6", "--codes", path + ".codes",
            "--band_ps", band_ps};
}

std::string write_cycles(const std::string& name, const std::vector<double>& errors_ps)
{
    std::ostringstream table;
    table << "cycle,phase_error_ps\n";
    for (std::size_t k = 0; k < errors_ps.size(); ++k)
        table << k << ',' << errors_ps[k] << '\n';
    const std::string path = scratch(name);
    signals::write_text(path, table.str());
    return path;
}

}  // namespace

// ------------------------------------------------------------------------
// period
// ------------------------------------------------------------------------

TEST_CASE(cli_period_of_clock)
{
    const Result result = run({"period", case_file("clock.txt"), "v(clk)", "--threshold", "0.6"});
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 4);
    CHECK(figures["edges"] == 3);
    CHECK_NEAR(figures["period_ps"], 1000, 0.01);
    CHECK_NEAR(figures["freq_mhz"], 1000, 0.01);
    CHECK_NEAR(figures["period_jitter_ps"], 0, 0.01);
}

TEST_CASE(cli_period_too_few_edges_in_window)
{
    const Result result = run({"period", case_file("clock.txt"), "v(xdut.clk)", "--threshold", "0.6",
                               "--from", "1e-9"});
    check_failed(result, "v(xdut.clk): 2 rising edges in the window");
}

TEST_CASE(cli_reader_errors_name_file_and_line)
{
    const std::string garbled = case_file("garbled.txt");
    check_failed(run({"period", garbled, "v(clk)", "--threshold", "0.6"}), garbled + ":4:");

    const std::string short_row = case_file("short_row.txt");
    check_failed(run({"period", short_row, "v(clk)", "--threshold", "0.6"}), short_row + ":5:");

    const std::string clock = case_file("clock.txt");
    check_failed(run({"period", clock, "v(fb)", "--threshold", "0.6"}), clock + ":1: no column");

    const std::string missing = case_file("missing.txt");
    check_failed(run({"period", missing, "v(clk)", "--threshold", "0.6"}), missing + ": cannot open");
}

TEST_CASE(cli_usage_errors)
{
    const std::string clock = case_file("clock.txt");
    check_failed(run({"period", clock, "v(clk)"}), "--threshold is required");
    check_failed(run({"period", clock, "v(clk)", "--threshold", "0.6V"}), "is not a number");
    check_failed(run({"period", clock, "v(clk)", "--threshold", "0.6", "--fro", "0"}), "unknown option --fro");
    check_failed(run({"period", clock, "v(clk)", "--threshold"}), "needs a value");
    check_failed(run({"period", clock, "--threshold", "0.6"}), "expected 2 arguments");
    check_failed(run({"jitter", clock}), "unknown command jitter");

    const Result bare = run({});
    CHECK(bare.status == 2);
    CHECK(bare.out.empty());
}

TEST_CASE(cli_help_names_deterministic_jitter)
{
    const Result result = run({"--help"});
    CHECK(result.status == 0);
    CHECK(contains(result.out, "period_jitter_ps"));
    CHECK(contains(result.out, "deterministic"));
    CHECK(!contains(result.out, " = "));
}

// ------------------------------------------------------------------------
// lock
// ------------------------------------------------------------------------

TEST_CASE(cli_lock_figures_and_csv)
{
    const std::string csv = scratch("lock.csv");
    std::remove(csv.c_str());
    std::vector<std::string> args = lock_args(write_lock("lock.txt", 12), "20");
    args.insert(args.end(), {"--csv", csv, "--window_ps", "200"});

    // The six settled cycles alone show a slope, but the record's slope is
    // far beyond 60 ppm, so there is no lock.
    const Result result = run(args);
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 6);
    CHECK(figures["cycles"] == 11);
    CHECK(figures["tracking_cycles"] == 11);
    CHECK(figures["lock_cycles"] == 0);
    CHECK(figures.count("phase_error_mean_ps") == 0);
    CHECK(figures["transistor_cycles"] == 10);
    CHECK_NEAR(figures["phase_error_first_ps"], -150, 0.01);
    CHECK_NEAR(figures["phase_error_last_ps"], -4, 0.01);

    std::ifstream file(csv);
    std::string header;
    std::string first;
    std::getline(file, header);
    std::getline(file, first);
    CHECK(header == "cycle,time_s,phase_error_ps,count,bb,tracking,code_step_lsb");
    CHECK(contains(first, ",-150.000,8,0,1,0.060000"));
    int rows = 2;
    for (std::string line; std::getline(file, line);)
        ++rows;
    CHECK(rows == 12);
}

TEST_CASE(cli_lock_from_the_settled_cycles)
{
    const std::vector<std::string> args = lock_args(write_lock("lock_from.txt", 12), "20");
    std::vector<std::string> settled = args;
    settled.insert(settled.end(), {"--from", "140e-9"});

    const Result result = run(settled);
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 8);
    CHECK(figures["cycles"] == 5);
    CHECK(figures["lock_cycles"] == 5);
    CHECK_NEAR(figures["phase_error_mean_ps"], 2.4, 0.01);
    CHECK_NEAR(figures["phase_error_spread_ps"], std::sqrt(61.44), 0.01);
    CHECK(std::fabs(figures["frequency_error_ppm"]) < 60);
    CHECK(figures.count("transistor_cycles") == 0);

    std::vector<std::string> tight = settled;
    tight[tight.size() - 3] = "7";
    const std::map<std::string, double> none = figures_of(run(tight).out);
    CHECK(none.at("lock_cycles") == 0);
    CHECK(none.count("phase_error_spread_ps") == 0);
}

TEST_CASE(cli_lock_fb_threshold_of_its_own)
{
    // A quarter of the way up a 40 ps edge is 10 ps early.
    std::vector<std::string> args = lock_args(write_lock("lock_level.txt", 12), "20");
    args.insert(args.end(), {"--fb_threshold", "0.3"});
    const Result result = run(args);
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK_NEAR(figures["phase_error_first_ps"], -160, 0.01);
    CHECK_NEAR(figures["phase_error_last_ps"], -14, 0.01);
}

TEST_CASE(cli_lock_short_record_fails)
{
    check_failed(run(lock_args(write_lock("lock_short.txt", 1), "20")), "no reference cycle to measure");
}

TEST_CASE(cli_lock_bad_csv_prints_no_figure)
{
    std::vector<std::string> args = lock_args(write_lock("lock_csv.txt", 12), "20");
    args.insert(args.end(), {"--csv", scratch("no_such_folder/lock.csv")});
    check_failed(run(args), "cannot write");
}

TEST_CASE(cli_lock_bad_n_fails)
{
    std::vector<std::string> args = lock_args(write_lock("lock_n.txt", 12), "20");
    args[11] = "8.5";
    check_failed(run(args), "--n must be a whole number");
}

TEST_CASE(cli_lock_codes_must_be_read)
{
    const std::string path = write_lock("lock_codes.txt", 12);
    std::vector<std::string> args = lock_args(path, "20");
    args[15] = case_file("codes_garbled.txt");
    check_failed(run(args), "codes_garbled.txt:4: field '2.0x' is not a number");
    args[15] = case_file("codes_tracking.txt");
    check_failed(run(args), "row 2: tracking must be 0 or 1");
    args[15] = case_file("no_such_codes.txt");
    check_failed(run(args), "no_such_codes.txt: cannot open");
    args[15] = case_file("clock.txt");
    check_failed(run(args), "clock.txt:1: no column named time_s");
    args.erase(args.begin() + 14, args.begin() + 16);
    check_failed(run(args), "--codes is required");
}

// ------------------------------------------------------------------------
// cycles
// ------------------------------------------------------------------------

TEST_CASE(cli_cycles_agree_with_lock)
{
    const std::string path = write_lock("lock_table.txt", 12);
    const std::string csv  = scratch("lock_table.csv");
    std::vector<std::string> args = lock_args(path, "20");
    args.insert(args.end(), {"--csv", csv, "--window_ps", "200", "--from", "140e-9"});
    const Result from_wave = run(args);
    const Result from_table = run({"cycles", csv, "--n", "8", "--band_ps", "20", "--window_ps", "200"});
    CHECK(from_wave.status == 0);
    CHECK(from_table.status == 0);
    std::map<std::string, double> wave_figures  = figures_of(from_wave.out);
    std::map<std::string, double> table_figures = figures_of(from_table.out);
    CHECK(table_figures.size() == wave_figures.size());
    for (const auto& figure : wave_figures)
        CHECK_NEAR(table_figures[figure.first], figure.second, 1e-3);
    CHECK(table_figures["lock_cycles"] == 5);
    CHECK(table_figures["transistor_cycles"] == 4);
}

TEST_CASE(cli_cycles_table_must_be_whole)
{
    const std::string bad = scratch("bad_cycles.csv");
    signals::write_text(bad, "cycle,time_s,phase_error_ps,count,bb,tracking,code_step_lsb\n"
                             "0,1e-7,12,16,2,1,-0.06\n");
    check_failed(run({"cycles", bad, "--n", "16"}), "row 1: bb and tracking must be 0 or 1");
    const std::string short_table = scratch("short_cycles.csv");
    signals::write_text(short_table, "cycle,time_s,phase_error_ps,count,bb\n0,1e-7,12,16,1\n");
    check_failed(run({"cycles", short_table, "--n", "16"}), "no column named tracking");
    check_failed(run({"cycles", case_file("cycles_garbled.csv"), "--n", "16"}), "cycles_garbled.csv:3:");
}

// ------------------------------------------------------------------------
// compare
// ------------------------------------------------------------------------

TEST_CASE(cli_compare_step_responses)
{
    const std::string transistor = write_cycles("step_transistor.csv", {20, 19, 18, 17});
    const std::string model      = write_cycles("step_model.csv", {22, 21, 20, 19, 18});
    const Result result = run({"compare", "--model", model, "--transistor", transistor, "--cycles", "4"});
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 1);
    CHECK_NEAR(figures["model_error_pct"], 10, 1e-6);

    const Result swapped = run({"compare", "--model", transistor, "--transistor", model, "--cycles", "4"});
    CHECK_NEAR(figures_of(swapped.out)["model_error_pct"], 100.0 * 2 / 22, 1e-6);
}

TEST_CASE(cli_compare_fails_without_a_full_response)
{
    const std::string transistor = write_cycles("short_transistor.csv", {20, 19, 18});
    const std::string model      = write_cycles("short_model.csv", {22, 21, 20, 19});
    check_failed(run({"compare", "--model", model, "--transistor", transistor, "--cycles", "4"}),
                 "the transistor run 3");
    const std::string unnamed = scratch("unnamed.csv");
    signals::write_text(unnamed, "cycle,error_ps\n0,20\n1,19\n2,18\n");
    check_failed(run({"compare", "--model", model, "--transistor", unnamed, "--cycles", "3"}),
                 "unnamed.csv:1: no column named phase_error_ps");
    check_failed(run({"compare", "--model", model, "--transistor", case_file("cycles_garbled.csv"),
                      "--cycles", "3"}),
                 "cycles_garbled.csv:3: field '-1.2e' is not a number");
    const std::string flat = write_cycles("flat_transistor.csv", {0.2, 0.1, 0.0});
    check_failed(run({"compare", "--model", model, "--transistor", flat, "--cycles", "3"}), "no step");
}

// ------------------------------------------------------------------------
// freqs and power
// ------------------------------------------------------------------------

TEST_CASE(cli_freqs_rising_step)
{
    const Result result = run({"freqs", write_frequency_step("step_up.txt", true), "v(osc)",
                               "--threshold", "0.6", "--windows", "0,100e-9,200e-9"});
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 2);
    CHECK_NEAR(figures["freq_mhz_0"], 400, 0.01);
    CHECK_NEAR(figures["freq_mhz_1"], 800, 0.01);
}

TEST_CASE(cli_freqs_falling_step)
{
    const Result result = run({"freqs", write_frequency_step("step_down.txt", false), "v(osc)",
                               "--threshold", "0.6", "--windows", "0,100e-9,200e-9"});
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK_NEAR(figures["freq_mhz_0"], 800, 0.01);
    CHECK_NEAR(figures["freq_mhz_1"], 400, 0.01);
}

TEST_CASE(cli_freqs_short_window_prints_no_figure)
{
    const std::string path = write_frequency_step("step_short.txt", true);
    check_failed(run({"freqs", path, "v(osc)", "--threshold", "0.6", "--windows", "0,100e-9,102e-9"}),
                 "freq_mhz_1");
    check_failed(run({"freqs", path, "v(osc)", "--threshold", "0.6", "--windows", "100e-9,0"}),
                 "increasing order");
    check_failed(run({"freqs", path, "v(osc)", "--threshold", "0.6", "--windows", "0"}),
                 "at least two times");
}

TEST_CASE(cli_power)
{
    const std::string path = scratch("supply.txt");
    signals::write_text(path, " time i(vdd)\n 0 -2e-3\n 50e-9 -2e-3\n 50.001e-9 -4e-3\n 100e-9 -4e-3\n");
    const Result result = run({"power", path, "--current", "i(vdd)", "--vdd", "1.2",
                               "--from", "0", "--to", "100e-9"});
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 1);
    CHECK_NEAR(figures["power_mw"], 1.2 * (2 * 50 + 3 * 0.001 + 4 * 49.999) / 100, 1e-5);

    check_failed(run({"power", path, "--current", "i(vdd)", "--vdd", "1.2", "--from", "0",
                      "--to", "200e-9"}),
                 "outside the record");
}

// ------------------------------------------------------------------------
// steplag
// ------------------------------------------------------------------------

namespace {

// 100 MHz clock whose period grows by 1% for good 20 ns after the first
// falling edge past 300 ns, so the lag from that edge is 20 ns.
std::string write_delayed_step(const std::string& name)
{
    std::vector<double> toggles;
    const double launch = 305 * ns, acts = launch + 20 * ns;
    double t = 0.5 * ns;
    while (t < 900 * ns) {
        const double period = t < acts ? 10 * ns : 10.1 * ns;
        toggles.push_back(t);
        toggles.push_back(t + period / 2);
        t += period;
    }
    const std::string path = scratch(name);
    signals::write_wrdata(path, {"v(tap8)"}, {signals::logic(toggles, 30 * ps, 900 * ns)});
    return path;
}

}  // namespace

TEST_CASE(cli_steplag_from_the_launching_edge)
{
    const Result result = run({"steplag", write_delayed_step("delayed_step.txt"), "v(tap8)",
                               "--threshold", "0.6", "--low", "200e-9,300e-9", "--launch", "301e-9",
                               "--high", "600e-9,890e-9"});
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 4);
    CHECK_NEAR(figures["step_at_ns"], 305.5, 1e-6);
    CHECK_NEAR(figures["period_low_ps"], 10000, 1e-3);
    CHECK_NEAR(figures["period_high_ps"], 10100, 1e-3);

    // The period steps at the first toggle after 325 ns, a rising edge at 330.5 ns
    CHECK_NEAR(figures["step_lag_ns"], 25, 1e-3);
}

TEST_CASE(cli_steplag_fails_without_its_inputs)
{
    const std::string path = write_delayed_step("delayed_step_bad.txt");
    check_failed(run({"steplag", path, "v(osc)", "--threshold", "0.6", "--low", "200e-9,300e-9",
                      "--launch", "301e-9", "--high", "600e-9,890e-9"}),
                 "v(osc)");
    check_failed(run({"steplag", path, "v(tap8)", "--threshold", "0.6", "--low", "200e-9",
                      "--launch", "301e-9", "--high", "600e-9,890e-9"}),
                 "at least two times");
    check_failed(run({"steplag", path, "v(tap8)", "--threshold", "0.6", "--low", "200e-9,300e-9",
                      "--launch", "950e-9", "--high", "600e-9,890e-9"}),
                 "no falling edge after --launch");
    check_failed(run({"steplag", case_file("garbled.txt"), "v(tap8)", "--threshold", "0.6",
                      "--low", "200e-9,300e-9", "--launch", "301e-9", "--high", "600e-9,890e-9"}),
                 "garbled.txt");
}
