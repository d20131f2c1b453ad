// ------------------------------------------------------------------------
// test_params.cpp  Tests of the FLL noise and the parameter file
// ------------------------------------------------------------------------

#include "fll.h"
#include "harness.h"
#include "params.h"

#include <cmath>
#include <sstream>

TEST_CASE(fll_noise_of_the_paper_at_m2)
{
    // 0.25 * (800e6 / 1e6)^2 * 4kT (2/3 + 1) / (250 uA * 0.4 V) at 300.15 K
    const double kt = 1.380649e-23 * 300.15;
    const double expected = 10 * std::log10(0.25 * 6.4e5 * 4 * kt * (5.0 / 3.0) / (2.5e-4 * 0.4));
    const double density  = 4 * kt * (5.0 / 3.0) * 2.5e-4 / 0.4;
    const fit::FllNoise noise = fit::fll_noise(0.4, 3200, 1.0, 2, 800e6, 1e6, 27, 2.0 / 3.0, density);
    CHECK_NEAR(noise.input_current_a, 2.5e-4, 1e-12);
    CHECK_NEAR(noise.paper_dbc_hz, expected, 1e-9);
    CHECK_NEAR(noise.paper_dbc_hz, -103.55, 0.01);
    // the measured form has no division ratio and takes half for one sideband
    CHECK_NEAR(noise.measured_dbc_hz, noise.paper_dbc_hz + 10 * std::log10(2.0), 1e-9);
}

TEST_CASE(fll_noise_of_a_three_quarter_mirror)
{
    // the R_u branch carries 0.75 of 250 uA, so the same density is 2.5 dB more noise
    const double density = 1e-22;
    const fit::FllNoise full    = fit::fll_noise(0.4, 3200, 1.0, 2, 800e6, 1e6, 27, 2.0 / 3.0, density);
    const fit::FllNoise quarter = fit::fll_noise(0.4, 3200, 0.75, 2, 800e6, 1e6, 27, 2.0 / 3.0, density);
    CHECK_NEAR(quarter.input_current_a, 1.875e-4, 1e-12);
    CHECK_NEAR(quarter.measured_dbc_hz - full.measured_dbc_hz, -20 * std::log10(0.75), 1e-9);
    CHECK_NEAR(quarter.paper_dbc_hz - full.paper_dbc_hz, -10 * std::log10(0.75), 1e-9);
}

TEST_CASE(fll_noise_needs_a_density)
{
    CHECK_THROWS(fit::fll_noise(0.4, 3200, 1.0, 2, 800e6, 1e6, 27, 2.0 / 3.0, 0.0));
    CHECK_THROWS(fit::fll_noise(0.4, 3200, 1.0, 5, 800e6, 1e6, 27, 2.0 / 3.0, 1e-22));
    CHECK_THROWS(fit::fll_noise(0.4, 3200, 0.0, 2, 800e6, 1e6, 27, 2.0 / 3.0, 1e-22));
    CHECK_THROWS(fit::fll_noise(0.4, 3200, 1.5, 2, 800e6, 1e6, 27, 2.0 / 3.0, 1e-22));
}

TEST_CASE(parameter_file_holds_every_field)
{
    fit::Figures figures;
    for (const std::string& field : fit::parameter_fields())
        figures[field] = 1.0;
    std::ostringstream out;
    fit::write_parameters(out, "tt", figures, {"ref_hz is a design value"});
    const std::string text = out.str();
    CHECK(text.rfind("# ref_hz is a design value\n", 0) == 0);
    CHECK(text.find("corner                       = tt\n") != std::string::npos);
    for (const std::string& field : fit::parameter_fields())
        CHECK(text.find("\n" + field + " ") != std::string::npos);
}

TEST_CASE(missing_field_names_itself)
{
    fit::Figures figures;
    for (const std::string& field : fit::parameter_fields())
        figures[field] = 1.0;
    figures.erase("fll_lag_s");
    std::ostringstream out;
    try {
        fit::write_parameters(out, "tt", figures, {});
        CHECK(false);
    } catch (const fit::Error& error) {
        CHECK(std::string(error.what()).find("fll_lag_s") != std::string::npos);
    }
    CHECK_THROWS(fit::write_parameters(out, "nokit", figures, {}));
}
