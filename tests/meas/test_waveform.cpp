// ------------------------------------------------------------------------
// test_waveform.cpp  Tests of the wrdata reader
// ------------------------------------------------------------------------

#include "harness.h"
#include "signals.h"
#include "waveform.h"

#include <string>

using harness::contains;
using signals::case_file;

namespace {

// Message of the error that reading throws, empty when it reads
std::string read_error(const std::string& path, const std::vector<std::string>& names)
{
    try {
        meas::read_wrdata(path, names);
    } catch (const meas::Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST_CASE(reads_columns_by_exact_name)
{
    const meas::Waveform wave = meas::read_wrdata(case_file("clock.txt"), {"v(xdut.clk)", "v(clk)"});
    CHECK(wave.time.size() == 14);
    CHECK_NEAR(wave.time[2], 0.11e-9, 1e-18);
    CHECK_NEAR(wave.trace("v(clk)").value[0], 0.0, 1e-12);
    CHECK_NEAR(wave.trace("v(xdut.clk)").value[0], 1.2, 1e-12);
    CHECK_NEAR(wave.trace("v(clk)").value[2], 1.2, 1e-12);
}

TEST_CASE(same_signal_asked_twice_is_read_once)
{
    const meas::Waveform wave = meas::read_wrdata(case_file("clock.txt"), {"v(clk)", "v(clk)"});
    CHECK(wave.trace("v(clk)").value.size() == wave.time.size());
}

TEST_CASE(missing_file_fails)
{
    const std::string path  = case_file("no_such_file.txt");
    const std::string error = read_error(path, {"v(clk)"});
    CHECK(contains(error, path));
    CHECK(contains(error, "cannot open"));
}

TEST_CASE(missing_column_fails)
{
    const std::string path = case_file("clock.txt");
    CHECK(contains(read_error(path, {"v(fb)"}), path + ":1: no column named v(fb)"));
    CHECK(contains(read_error(path, {"clk"}), "no column named clk"));
}

TEST_CASE(garbled_field_fails)
{
    const std::string path = case_file("garbled.txt");
    CHECK(contains(read_error(path, {"v(clk)"}), path + ":4: field '1.20000000x+00' is not a number"));
}

TEST_CASE(garbled_field_fails_in_unread_column)
{
    const std::string path = case_file("garbled.txt");
    CHECK(contains(read_error(path, {"v(xdut.clk)"}), path + ":4:"));
}

TEST_CASE(short_row_fails)
{
    const std::string path = case_file("short_row.txt");
    CHECK(contains(read_error(path, {"v(clk)"}), path + ":5: row has 2 fields, header has 3"));
}

TEST_CASE(header_only_fails)
{
    const std::string path = case_file("header_only.txt");
    CHECK(contains(read_error(path, {"v(clk)"}), "record has 0 rows"));
}

TEST_CASE(first_column_must_be_time)
{
    const std::string path = case_file("no_time.txt");
    CHECK(contains(read_error(path, {"v(clk)"}), path + ":1: first column is not time"));
}

TEST_CASE(time_going_backwards_fails)
{
    const std::string path = case_file("backwards.txt");
    CHECK(contains(read_error(path, {"v(clk)"}), path + ":5: time goes backwards"));
}

TEST_CASE(non_finite_field_fails)
{
    const std::string path = signals::scratch("nan.txt");
    signals::write_text(path, " time v(clk)\n 0 0\n 1e-9 nan\n");
    CHECK(contains(read_error(path, {"v(clk)"}), path + ":3: field 'nan' is not a number"));
}
