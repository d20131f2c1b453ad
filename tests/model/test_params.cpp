// ------------------------------------------------------------------------
// test_params.cpp  Parameter file reading and refusal
// ------------------------------------------------------------------------

#include "harness.h"
#include "params.h"

#include <fstream>
#include <sstream>

using namespace model;

namespace {

std::string refusal(const std::string& path)
{
    try {
        load_params(path);
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

TEST_CASE(params_design_file_reads)
{
    Params p = load_params(harness::case_folder() + "/design_tt.params");
    CHECK(p.corner == "tt");
    CHECK_NEAR(p.ref_hz, 50e6, 0.0);
    CHECK_NEAR(p.period_fine_bit_s[8], 2.05443e-10, 0.0);
    CHECK_NEAR(p.trim_ratio_s_per_s[3], 1.0, 0.0);
    CHECK_NEAR(p.fll_phase_noise_dbc_hz_1mhz, -92.2, 0.0);
}

// The design files carry the core bench's settled supply residue: the
// worse of 147 and 223 ppm per 1% at tt, 390 at slow and 186 at fast
TEST_CASE(params_design_files_carry_the_core_residue)
{
    const char* corners[]  = {"tt", "slow", "fast"};
    const double residue[] = {223e-6, 390e-6, 186e-6};
    for (int k = 0; k < 3; k++) {
        Params p = load_params(harness::case_folder() + "/design_" + corners[k] + ".params");
        CHECK_NEAR(p.fll_residue_per_v * 0.01 * p.vdd_v, residue[k], 0.5e-6);
    }
}

TEST_CASE(params_missing_file_refused)
{
    std::string message = refusal(harness::case_folder() + "/no_such_file.params");
    CHECK(contains(message, "cannot read"));
}

TEST_CASE(params_missing_field_refused)
{
    std::string message = refusal(harness::case_folder() + "/missing_field.params");
    CHECK(contains(message, "missing field fll_lag_s"));
}

TEST_CASE(params_garbled_field_refused)
{
    std::string message = refusal(harness::case_folder() + "/garbled.params");
    CHECK(contains(message, "bbpfd_sigma_s"));
    CHECK(contains(message, "not a number"));
}

TEST_CASE(params_garbled_lines_refused)
{
    auto message = [](const std::string& text) {
        try {
            parse_params(text, "text");
        } catch (const ParamError& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    CHECK(contains(message("corner tt\n"), "no '='"));
    CHECK(contains(message("corner = tt\ncorner = slow\n"), "given twice"));
    CHECK(contains(message("corner = typical\n"), "field corner"));
}

TEST_CASE(params_jump_outside_unit_range_refused)
{
    std::ifstream file(harness::case_folder() + "/design_tt.params");
    std::stringstream text;
    text << file.rdbuf();
    std::string good = text.str();
    size_t at = good.find("fll_jump");
    CHECK(at != std::string::npos);
    std::string bad = good.substr(0, at) + "fll_jump = 1.2\n" + good.substr(good.find('\n', at) + 1);

    CHECK_NEAR(parse_params(good, "good").fll_jump, 0.80, 0.0);
    std::string message;
    try {
        parse_params(bad, "bad");
    } catch (const ParamError& error) {
        message = error.what();
    }
    CHECK(contains(message, "fll_jump"));
}

// A fast pole in series with the lag reads as a negative jump with its
// fast lag, and without one it is refused
TEST_CASE(params_negative_jump_needs_its_fast_lag)
{
    std::ifstream file(harness::case_folder() + "/design_tt.params");
    std::stringstream text;
    text << file.rdbuf();
    const std::string good = text.str();
    auto with = [&](const std::string& field, const std::string& value) {
        size_t at = good.find(field + " ");
        return good.substr(0, at) + field + " = " + value + "\n" + good.substr(good.find('\n', at) + 1);
    };
    CHECK_NEAR(parse_params(with("fll_jump", "-0.2"), "series").fll_jump, -0.2, 0.0);
    std::string slow_only = with("fll_jump", "-0.2");
    size_t at = slow_only.find("fll_fast_lag_s ");
    slow_only = slow_only.substr(0, at) + "fll_fast_lag_s = 0\n" + slow_only.substr(slow_only.find('\n', at) + 1);
    std::string message;
    try {
        parse_params(slow_only, "no fast lag");
    } catch (const ParamError& error) {
        message = error.what();
    }
    CHECK(contains(message, "fll_jump"));
    message.clear();
    try {
        parse_params(with("fll_jump", "-1.5"), "beyond");
    } catch (const ParamError& error) {
        message = error.what();
    }
    CHECK(contains(message, "fll_jump"));
}
