// ------------------------------------------------------------------------
// jitter.h  ISF arithmetic and integrated jitter from edge times
// ------------------------------------------------------------------------

#pragma once

#include <vector>

namespace model {

// ISF from one period of a node's waveform, sampled evenly in phase. The
// state moves along the limit cycle at rate f' and f'' across it, so a
// charge kick shifts the phase by A f' / (f'^2 + f''^2) per volt of
// amplitude A.
std::vector<double> isf_from_waveform(const std::vector<double>& samples);

// ISF from charge kicks: each kick of charge_c at phase 2 pi i / M moved
// the later edges by shift_s (positive late)
std::vector<double> isf_from_kicks(const std::vector<double>& shift_s, double period_s,
                                   double charge_c, double max_charge_c);

double rms(const std::vector<double>& values);

// White current noise into a node with ISF rms gamma_rms:
// c = gamma_rms^2 (i^2/df) / (8 pi^2 q_max^2 f0^2), sigma_T = sqrt(c / f0)
double jitter_accumulation_s(double gamma_rms, double current_density_a2_per_hz,
                             double max_charge_c, double frequency_hz);
double period_jitter_s(double gamma_rms, double current_density_a2_per_hz,
                       double max_charge_c, double frequency_hz);

// One-sided density of a time-error series sampled every step_s, Welch
// with a Hann window and half-overlapped segments of a power of two
struct Spectrum {
    double              resolution_hz = 0.0;
    std::vector<double> density;        // s^2/Hz at k * resolution_hz
};
Spectrum error_spectrum(const std::vector<double>& error_s, double step_s, int segment);

// rms of the density integrated from low_hz to high_hz
double integrated_rms(const Spectrum& spectrum, double low_hz, double high_hz);

// Least-squares fit of a sin(w (t - start)) + b cos(w (t - start)) with an
// offset and a slope, for the response to a known sinusoid
struct Tone {
    double sine   = 0.0;
    double cosine = 0.0;
    double amplitude() const;
};
Tone fit_tone(const std::vector<double>& time_s, const std::vector<double>& value,
              double frequency_hz, double start_s);

}  // namespace model
