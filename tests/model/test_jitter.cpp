// ------------------------------------------------------------------------
// test_jitter.cpp  ISF and spectrum arithmetic of the jitter estimate
// ------------------------------------------------------------------------

#include "harness.h"
#include "jitter.h"
#include "noise.h"

#include <cmath>

using namespace model;

// An ideal sinusoidal oscillator A cos(x) + offset has the ISF -sin(x)
TEST_CASE(isf_of_cosine)
{
    const int count = 1024;
    std::vector<double> samples(count);
    for (int i = 0; i < count; i++)
        samples[i] = 0.3 + 0.45 * std::cos(2.0 * M_PI * i / count);
    std::vector<double> gamma = isf_from_waveform(samples);
    for (int i = 0; i < count; i += 64)
        CHECK_NEAR(gamma[i], -std::sin(2.0 * M_PI * i / count), 1e-4);
    CHECK_NEAR(rms(gamma), 1.0 / std::sqrt(2.0), 1e-4);
}

// A kick of a tenth of q_max at the ISF's peak of 0.5 moves the edge by
// 0.05 / (2 pi) of a period, earlier
TEST_CASE(isf_from_kicks_scales)
{
    double period = 1.25e-9;
    std::vector<double> shift = {-0.05 / (2.0 * M_PI) * period, 0.0};
    std::vector<double> gamma = isf_from_kicks(shift, period, 1e-15, 10e-15);
    CHECK_NEAR(gamma[0], 0.5, 1e-12);
    CHECK_NEAR(gamma[1], 0.0, 1e-12);
}

// gamma_rms 0.5, 1e-22 A^2/Hz, q_max 10 fC, 1 GHz:
// c = 0.25e-22 / (8 pi^2 1e-28 1e18) = 3.1663e-15 s, sigma_T = 1.7794 ps
TEST_CASE(period_jitter_from_isf)
{
    CHECK_NEAR(jitter_accumulation_s(0.5, 1e-22, 10e-15, 1e9), 3.1663e-15, 0.0002e-15);
    CHECK_NEAR(period_jitter_s(0.5, 1e-22, 10e-15, 1e9), 1.7794e-12, 0.0002e-12);
}

// A 3 ps sinusoid at 1 MHz and 2 ps of white error, sampled at 100 MHz
TEST_CASE(spectrum_integrates_tone_and_white)
{
    const double step = 10e-9;
    Random random(9);
    std::vector<double> tone(1 << 17), white(1 << 17);
    for (size_t i = 0; i < tone.size(); i++) {
        tone[i]  = 3e-12 * std::sin(2.0 * M_PI * 1e6 * i * step);
        white[i] = 2e-12 * random.gaussian();
    }
    Spectrum tone_spectrum = error_spectrum(tone, step, 1 << 14);
    CHECK_NEAR(integrated_rms(tone_spectrum, 0.8e6, 1.2e6), 3e-12 / std::sqrt(2.0), 0.03e-12);
    CHECK(integrated_rms(tone_spectrum, 2e6, 50e6) < 0.01e-12);

    Spectrum white_spectrum = error_spectrum(white, step, 1 << 14);
    CHECK_NEAR(integrated_rms(white_spectrum, 0.0, 50e6), 2e-12, 0.05e-12);
    CHECK_NEAR(integrated_rms(white_spectrum, 0.0, 25e6), 2e-12 / std::sqrt(2.0), 0.05e-12);
}
