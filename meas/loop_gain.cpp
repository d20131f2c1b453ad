// ------------------------------------------------------------------------
// loop_gain.cpp  FLL loop gain, its margins and its roots
// ------------------------------------------------------------------------

#include "loop_gain.h"

#include "waveform.h"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

using Complex = std::complex<double>;

constexpr double pi        = 3.14159265358979323846;
constexpr double fit_scale = 1e6;   // fit in units of 2 pi 1 MHz

double db(const Complex& value)
{
    return 20.0 * std::log10(std::abs(value));
}

// Phase in degrees, continued from the previous point
std::vector<double> unwrapped_phase(const std::vector<LoopPoint>& points)
{
    std::vector<double> phase;
    for (const LoopPoint& point : points) {
        double degrees = std::arg(point.gain) * 180.0 / pi;
        if (!phase.empty())
            degrees += 360.0 * std::round((phase.back() - degrees) / 360.0);
        phase.push_back(degrees);
    }
    return phase;
}

double between(double x0, double x1, double y0, double y1, double x)
{
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

// Least squares of a real system by Householder reflections
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> rhs)
{
    const std::size_t m = rows.size();
    const std::size_t n = rows.front().size();
    if (m < n)
        throw Error("fewer equations than unknowns in the loop-gain fit");

    for (std::size_t j = 0; j < n; ++j) {
        double norm = 0.0;
        for (std::size_t i = j; i < m; ++i)
            norm += rows[i][j] * rows[i][j];
        norm = std::sqrt(norm);
        if (norm == 0.0)
            throw Error("the loop-gain fit is singular");
        const double alpha = rows[j][j] > 0.0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        for (std::size_t i = j; i < m; ++i)
            v[i] = rows[i][j];
        v[j] -= alpha;
        double vv = 0.0;
        for (std::size_t i = j; i < m; ++i)
            vv += v[i] * v[i];
        for (std::size_t k = j; k < n; ++k) {
            double dot = 0.0;
            for (std::size_t i = j; i < m; ++i)
                dot += v[i] * rows[i][k];
            for (std::size_t i = j; i < m; ++i)
                rows[i][k] -= 2.0 * v[i] * dot / vv;
        }
        double dot = 0.0;
        for (std::size_t i = j; i < m; ++i)
            dot += v[i] * rhs[i];
        for (std::size_t i = j; i < m; ++i)
            rhs[i] -= 2.0 * v[i] * dot / vv;
    }

    std::vector<double> x(n, 0.0);
    for (std::size_t j = n; j-- > 0;) {
        double sum = rhs[j];
        for (std::size_t k = j + 1; k < n; ++k)
            sum -= rows[j][k] * x[k];
        x[j] = sum / rows[j][j];
    }
    return x;
}

Complex polynomial(const std::vector<double>& coefficients, const Complex& s)
{
    Complex value = 0.0;
    for (std::size_t k = coefficients.size(); k-- > 0;)
        value = value * s + coefficients[k];
    return value;
}

// Roots of sum c_k s^k by Durand-Kerner
std::vector<Complex> roots_of(const std::vector<double>& coefficients)
{
    std::size_t degree = coefficients.size() - 1;
    while (degree > 0 && coefficients[degree] == 0.0)
        --degree;
    std::vector<Complex> roots;
    if (degree == 0)
        return roots;

    std::vector<Complex> monic(degree + 1);
    for (std::size_t k = 0; k <= degree; ++k)
        monic[k] = coefficients[k] / coefficients[degree];
    for (std::size_t k = 0; k < degree; ++k)
        roots.push_back(std::pow(Complex(0.4, 0.9), static_cast<double>(k)));

    for (int iteration = 0; iteration < 500; ++iteration) {
        double moved = 0.0;
        for (std::size_t k = 0; k < degree; ++k) {
            Complex value = 0.0;
            for (std::size_t i = degree + 1; i-- > 0;)
                value = value * roots[k] + monic[i];
            Complex product = 1.0;
            for (std::size_t i = 0; i < degree; ++i)
                if (i != k)
                    product *= roots[k] - roots[i];
            const Complex step = value / product;
            roots[k] -= step;
            moved = std::max(moved, std::abs(step) / std::max(1.0, std::abs(roots[k])));
        }
        if (moved < 1e-13)
            return roots;
    }
    throw Error("the roots of the loop-gain fit did not converge");
}

// Left-half-plane roots read positive. A complex pair is given once.
std::vector<Root> roots_in_hz(const std::vector<double>& coefficients, double max_hz)
{
    std::vector<Root> out;
    for (const Complex& root : roots_of(coefficients)) {
        const double hz = std::abs(root) * fit_scale;
        if (hz > max_hz)
            continue;
        if (std::fabs(root.imag()) < 1e-9 * std::abs(root))
            out.push_back(Root{-root.real() * fit_scale, 0.0});
        else if (root.imag() > 0.0)
            out.push_back(Root{hz, -std::abs(root) / (2.0 * root.real())});
    }
    std::sort(out.begin(), out.end(), [](const Root& a, const Root& b) { return std::fabs(a.hz) < std::fabs(b.hz); });
    return out;
}

}  // namespace

// ------------------------------------------------------------------------
// Reading
// ------------------------------------------------------------------------

std::vector<LoopPoint> read_loop_gain(const std::string& path, const std::string& db_column,
                                      const std::string& phase_column)
{
    const Waveform table = read_wrdata(path, {db_column, phase_column}, "frequency");
    const std::vector<double>& hz     = table.time;
    const std::vector<double>& gain   = table.columns.at(db_column);
    const std::vector<double>& degree = table.columns.at(phase_column);
    if (hz.size() < 8)
        throw Error(path + ": fewer than eight frequencies");

    std::vector<LoopPoint> points;
    double previous = 0.0;
    for (std::size_t k = 0; k < hz.size(); ++k) {
        if (!(hz[k] > previous))
            throw Error(path + ": frequencies do not rise at row " + std::to_string(k + 1));
        previous = hz[k];
        points.push_back(LoopPoint{hz[k], std::polar(std::pow(10.0, gain[k] / 20.0), degree[k] * pi / 180.0)});
    }
    return points;
}

// ------------------------------------------------------------------------
// Margins
// ------------------------------------------------------------------------

Margins loop_margins(const std::vector<LoopPoint>& points, double tap8_hz)
{
    if (!(tap8_hz > 0.0))
        throw Error("the tap8 rate must be positive");
    const std::vector<double> phase = unwrapped_phase(points);
    const double hold_s = 0.5 / tap8_hz;
    const auto hold = [hold_s](double hz) { return 360.0 * hz * hold_s; };

    Margins margins{};
    bool crossed = false;
    for (std::size_t k = 0; k + 1 < points.size() && !crossed; ++k) {
        const double g0 = db(points[k].gain);
        const double g1 = db(points[k + 1].gain);
        if (g0 < 0.0 || g1 >= 0.0)
            continue;
        const double x0 = std::log10(points[k].hz);
        const double x1 = std::log10(points[k + 1].hz);
        const double x  = between(g0, g1, x0, x1, 0.0);
        margins.crossover_hz = std::pow(10.0, x);
        margins.phase_deg    = between(x0, x1, phase[k], phase[k + 1], x);
        crossed = true;
    }
    if (!crossed)
        throw Error("the loop gain does not fall through 0 dB in the data");
    if (db(points.front().gain) < 0.0)
        throw Error("the loop gain starts below 0 dB");

    margins.phase_margin_deg      = 180.0 + margins.phase_deg;
    margins.hold_deg              = hold(margins.crossover_hz);
    margins.phase_margin_hold_deg = margins.phase_margin_deg - margins.hold_deg;

    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const double p0 = phase[k] - hold(points[k].hz);
        const double p1 = phase[k + 1] - hold(points[k + 1].hz);
        if (points[k].hz < margins.crossover_hz || p0 < -180.0 || p1 >= -180.0)
            continue;
        const double x0 = std::log10(points[k].hz);
        const double x1 = std::log10(points[k + 1].hz);
        const double x  = between(p0, p1, x0, x1, -180.0);
        margins.gain_margin_db = -between(x0, x1, db(points[k].gain), db(points[k + 1].gain), x);
        return margins;
    }
    throw Error("the phase with the hold does not reach -180 degrees in the data");
}

// ------------------------------------------------------------------------
// Rational fit
// ------------------------------------------------------------------------

RationalFit fit_loop_gain(const std::vector<LoopPoint>& points, double max_hz, int zeros, int poles)
{
    if (zeros < 0 || poles < 1)
        throw Error("the loop-gain fit needs at least one pole");

    std::vector<Complex> s, h;
    for (const LoopPoint& point : points) {
        if (point.hz > max_hz)
            continue;
        s.push_back(Complex(0.0, point.hz / fit_scale));
        h.push_back(point.gain * Complex(0.0, 2.0 * pi * point.hz));
    }
    const std::size_t unknowns = static_cast<std::size_t>(zeros + 1 + poles);
    if (2 * s.size() < 2 * unknowns)
        throw Error("too few frequencies below the fit's upper limit");
    const double scale = std::abs(h.front());
    for (Complex& value : h)
        value /= scale;

    std::vector<double> numerator(zeros + 1, 0.0), denominator(poles + 1, 0.0);
    denominator[0] = 1.0;
    for (int iteration = 0; iteration < 30; ++iteration) {
        std::vector<std::vector<double>> rows;
        std::vector<double> rhs;
        for (std::size_t k = 0; k < s.size(); ++k) {
            const double weight = 1.0 / std::abs(polynomial(denominator, s[k]));
            std::vector<Complex> row;
            Complex power = 1.0;
            for (int i = 0; i <= zeros; ++i, power *= s[k])
                row.push_back(power * weight);
            power = s[k];
            for (int i = 1; i <= poles; ++i, power *= s[k])
                row.push_back(-h[k] * power * weight);
            std::vector<double> re, im;
            for (const Complex& value : row) {
                re.push_back(value.real());
                im.push_back(value.imag());
            }
            rows.push_back(re);
            rows.push_back(im);
            rhs.push_back((h[k] * weight).real());
            rhs.push_back((h[k] * weight).imag());
        }
        const std::vector<double> x = least_squares(rows, rhs);
        for (int i = 0; i <= zeros; ++i)
            numerator[i] = x[i];
        for (int i = 1; i <= poles; ++i)
            denominator[i] = x[zeros + i];
    }

    double sum = 0.0;
    for (std::size_t k = 0; k < s.size(); ++k)
        sum += std::norm(polynomial(numerator, s[k]) / polynomial(denominator, s[k]) / h[k] - 1.0);

    RationalFit fit;
    fit.zeros = roots_in_hz(numerator, max_hz);
    fit.poles = roots_in_hz(denominator, max_hz);
    fit.error = std::sqrt(sum / static_cast<double>(s.size()));
    return fit;
}

// ------------------------------------------------------------------------
// Ring gain
// ------------------------------------------------------------------------

RingGain ring_gain(const std::vector<double>& volts, const std::vector<double>& hz, double target_hz)
{
    if (volts.size() != hz.size() || volts.size() < 2)
        throw Error("fewer than two settled control levels");
    const double sense = (volts[1] - volts[0]) * (hz[1] - hz[0]);
    for (std::size_t k = 1; k < volts.size(); ++k)
        if (!((volts[k] - volts[k - 1]) * (hz[k] - hz[k - 1]) * sense > 0.0))
            throw Error("the ring's frequency is not monotonic in its control");
    for (std::size_t k = 1; k < volts.size(); ++k) {
        const double low  = std::min(hz[k - 1], hz[k]);
        const double high = std::max(hz[k - 1], hz[k]);
        if (target_hz < low || target_hz > high)
            continue;
        const double slope = (hz[k] - hz[k - 1]) / (volts[k] - volts[k - 1]);
        return RingGain{volts[k - 1] + (target_hz - hz[k - 1]) / slope, slope / target_hz};
    }
    throw Error("the target frequency lies outside the control ladder");
}

}  // namespace meas
