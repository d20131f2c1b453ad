// ------------------------------------------------------------------------
// test_cli.cpp  Tests of the suitra_meas command line
// ------------------------------------------------------------------------

#include "cli.h"
#include "harness.h"
#include "lock_signals.h"
#include "signals.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

using harness::contains;
using signals::case_file;
using signals::scratch;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

struct Result {
    int         status;
    std::string out;
    std::string err;
};

Result run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = meas::run(args, out, err);
    return Result{status, out.str(), err.str()};
}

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
    return path;
}

std::vector<std::string> lock_args(const std::string& path, const std::string& window_ps)
{
    return {"lock", path, "--ref", "v(ref)", "--fb", "v(xdut.fb)", "--osc", "v(xdut.osc)",
            "--bb", "v(xdut.bb)", "--n", "8", "--threshold", "0.6", "--window_ps", window_ps};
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
    std::vector<std::string> args = lock_args(write_lock("lock.txt", 12), "50");
    args.insert(args.end(), {"--csv", csv});

    const Result result = run(args);
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 5);
    CHECK(figures["cycles"] == 11);
    CHECK(figures["lock_cycles"] == 6);
    CHECK(figures["transistor_cycles"] == 11);
    CHECK_NEAR(figures["phase_error_last_ps"], -4, 0.01);
    CHECK_NEAR(figures["phase_error_rms_locked_ps"], std::sqrt(80.0), 0.01);

    std::ifstream file(csv);
    std::string header;
    std::string first;
    std::getline(file, header);
    std::getline(file, first);
    CHECK(header == "cycle,time_s,phase_error_ps,count,bb");
    CHECK(contains(first, ",-150.000,8,0"));
    int rows = 2;
    for (std::string line; std::getline(file, line);)
        ++rows;
    CHECK(rows == 12);
}

TEST_CASE(cli_lock_without_lock_leaves_rms_out)
{
    const Result result = run(lock_args(write_lock("lock_tight.txt", 12), "1"));
    CHECK(result.status == 0);
    std::map<std::string, double> figures = figures_of(result.out);
    CHECK(figures.size() == 4);
    CHECK(figures["lock_cycles"] == 0);
    CHECK(figures.count("phase_error_rms_locked_ps") == 0);
}

TEST_CASE(cli_lock_short_record_fails)
{
    check_failed(run(lock_args(write_lock("lock_short.txt", 1), "50")), "no reference cycle to measure");
}

TEST_CASE(cli_lock_bad_csv_prints_no_figure)
{
    std::vector<std::string> args = lock_args(write_lock("lock_csv.txt", 12), "50");
    args.insert(args.end(), {"--csv", scratch("no_such_folder/lock.csv")});
    check_failed(run(args), "cannot write");
}

TEST_CASE(cli_lock_bad_n_fails)
{
    std::vector<std::string> args = lock_args(write_lock("lock_n.txt", 12), "50");
    args[11] = "8.5";
    check_failed(run(args), "--n must be a positive whole number");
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
