// ------------------------------------------------------------------------
// jitter.cpp  ISF arithmetic and integrated jitter from edge times
// ------------------------------------------------------------------------

#include "jitter.h"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace model {

// ------------------------------------------------------------------------
// Impulse sensitivity
// ------------------------------------------------------------------------

std::vector<double> isf_from_waveform(const std::vector<double>& samples)
{
    size_t count = samples.size();
    if (count < 8)
        throw std::runtime_error("ISF needs at least 8 samples a period");

    double low = samples[0], high = samples[0], mean = 0.0;
    for (double v : samples) {
        low  = std::min(low, v);
        high = std::max(high, v);
        mean += v / count;
    }
    double amplitude = 0.5 * (high - low);
    double step      = 2.0 * M_PI / count;

    std::vector<double> gamma(count);
    for (size_t i = 0; i < count; i++) {
        double before = samples[(i + count - 1) % count] - mean;
        double here   = samples[i] - mean;
        double after  = samples[(i + 1) % count] - mean;
        double slope  = (after - before) / (2.0 * step);
        double bend   = (after - 2.0 * here + before) / (step * step);
        gamma[i] = amplitude * slope / (slope * slope + bend * bend);
    }
    return gamma;
}

// A late edge is a negative phase shift
std::vector<double> isf_from_kicks(const std::vector<double>& shift_s, double period_s,
                                   double charge_c, double max_charge_c)
{
    std::vector<double> gamma;
    for (double shift : shift_s)
        gamma.push_back(-2.0 * M_PI * shift / period_s * max_charge_c / charge_c);
    return gamma;
}

double rms(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double v : values)
        sum += v * v;
    return values.empty() ? 0.0 : std::sqrt(sum / values.size());
}

double jitter_accumulation_s(double gamma_rms, double current_density_a2_per_hz,
                             double max_charge_c, double frequency_hz)
{
    return gamma_rms * gamma_rms * current_density_a2_per_hz
         / (8.0 * M_PI * M_PI * max_charge_c * max_charge_c * frequency_hz * frequency_hz);
}

double period_jitter_s(double gamma_rms, double current_density_a2_per_hz,
                       double max_charge_c, double frequency_hz)
{
    double c = jitter_accumulation_s(gamma_rms, current_density_a2_per_hz, max_charge_c,
                                     frequency_hz);
    return std::sqrt(c / frequency_hz);
}

// ------------------------------------------------------------------------
// Spectrum
// ------------------------------------------------------------------------

namespace {

void fft(std::vector<std::complex<double>>& data)
{
    size_t count = data.size();
    for (size_t i = 1, j = 0; i < count; i++) {
        size_t bit = count >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= count; length <<= 1) {
        std::complex<double> turn = std::polar(1.0, -2.0 * M_PI / length);
        for (size_t start = 0; start < count; start += length) {
            std::complex<double> w = 1.0;
            for (size_t k = 0; k < length / 2; k++) {
                std::complex<double> a = data[start + k];
                std::complex<double> b = data[start + k + length / 2] * w;
                data[start + k]              = a + b;
                data[start + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
}

}  // namespace

Spectrum error_spectrum(const std::vector<double>& error_s, double step_s, int segment)
{
    if (segment < 16 || (segment & (segment - 1)) != 0)
        throw std::runtime_error("spectrum segment must be a power of two");
    if (error_s.size() < static_cast<size_t>(segment))
        throw std::runtime_error("error series shorter than one spectrum segment");

    std::vector<double> window(segment);
    double window_power = 0.0;
    for (int i = 0; i < segment; i++) {
        window[i] = 0.5 - 0.5 * std::cos(2.0 * M_PI * i / segment);
        window_power += window[i] * window[i];
    }

    Spectrum spectrum;
    spectrum.resolution_hz = 1.0 / (segment * step_s);
    spectrum.density.assign(segment / 2 + 1, 0.0);

    int segments = 0;
    std::vector<std::complex<double>> data(segment);
    for (size_t start = 0; start + segment <= error_s.size(); start += segment / 2) {
        // Each segment loses its own mean and slope
        double mean = 0.0, slope = 0.0, centre = 0.5 * (segment - 1), spread = 0.0;
        for (int i = 0; i < segment; i++)
            mean += error_s[start + i] / segment;
        for (int i = 0; i < segment; i++) {
            slope  += (i - centre) * (error_s[start + i] - mean);
            spread += (i - centre) * (i - centre);
        }
        slope /= spread;

        for (int i = 0; i < segment; i++)
            data[i] = window[i] * (error_s[start + i] - mean - slope * (i - centre));
        fft(data);
        for (int k = 0; k <= segment / 2; k++) {
            double scale = (k == 0 || k == segment / 2) ? 1.0 : 2.0;
            spectrum.density[k] += scale * std::norm(data[k]) * step_s / window_power;
        }
        segments++;
    }
    for (double& value : spectrum.density)
        value /= segments;
    return spectrum;
}

double integrated_rms(const Spectrum& spectrum, double low_hz, double high_hz)
{
    double sum = 0.0;
    for (size_t k = 1; k < spectrum.density.size(); k++) {
        double f = k * spectrum.resolution_hz;
        if (f >= low_hz && f <= high_hz)
            sum += spectrum.density[k] * spectrum.resolution_hz;
    }
    return std::sqrt(sum);
}

// ------------------------------------------------------------------------
// Tone fit
// ------------------------------------------------------------------------

double Tone::amplitude() const
{
    return std::hypot(sine, cosine);
}

Tone fit_tone(const std::vector<double>& time_s, const std::vector<double>& value,
              double frequency_hz, double start_s)
{
    const int size = 4;
    size_t count = time_s.size();
    if (count < 8 || value.size() != count)
        throw std::runtime_error("tone fit needs at least 8 points");
    double middle = 0.5 * (time_s.front() + time_s.back());
    double span   = time_s.back() - time_s.front();

    // Normal equations
    double matrix[size][size + 1] = {};
    for (size_t i = 0; i < count; i++) {
        double angle = 2.0 * M_PI * frequency_hz * (time_s[i] - start_s);
        double basis[size] = {std::sin(angle), std::cos(angle), 1.0,
                              (time_s[i] - middle) / span};
        for (int r = 0; r < size; r++) {
            for (int c = 0; c < size; c++)
                matrix[r][c] += basis[r] * basis[c];
            matrix[r][size] += basis[r] * value[i];
        }
    }

    // Gauss-Jordan with partial pivoting
    for (int column = 0; column < size; column++) {
        int pivot = column;
        for (int r = column + 1; r < size; r++)
            if (std::fabs(matrix[r][column]) > std::fabs(matrix[pivot][column]))
                pivot = r;
        for (int c = 0; c <= size; c++)
            std::swap(matrix[column][c], matrix[pivot][c]);
        if (matrix[column][column] == 0.0)
            throw std::runtime_error("tone fit is singular");
        for (int r = 0; r < size; r++) {
            if (r == column)
                continue;
            double factor = matrix[r][column] / matrix[column][column];
            for (int c = column; c <= size; c++)
                matrix[r][c] -= factor * matrix[column][c];
        }
    }
    Tone tone;
    tone.sine   = matrix[0][size] / matrix[0][0];
    tone.cosine = matrix[1][size] / matrix[1][1];
    return tone;
}

}  // namespace model
