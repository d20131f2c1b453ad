// ------------------------------------------------------------------------
// ring.cpp  Ring pushing, impulse sensitivity and device noise
// ------------------------------------------------------------------------

#include "ring.h"

#include "edges.h"

#include <algorithm>
#include <cmath>

namespace fit {

namespace {

constexpr double two_pi = 6.283185307179586;

}  // namespace

// ------------------------------------------------------------------------
// Supply pushing at fixed control
// ------------------------------------------------------------------------

Pushing fit_pushing(const std::vector<double>& edges, const std::vector<SupplyWindow>& windows,
                    std::size_t cycles, double tolerance)
{
    if (windows.size() < 3)
        throw Error("pushing needs the nominal supply and one step either side");
    if (cycles < 4 || cycles % 2 != 0)
        throw Error("pushing windows need an even count of at least four periods");

    std::vector<double> periods;
    for (const SupplyWindow& w : windows) {
        const double whole = period_before(edges, w.end_s, cycles);
        const double late  = period_before(edges, w.end_s, cycles / 2);
        const double early = (whole * cycles - late * (cycles / 2)) / (cycles / 2);
        if (std::fabs(late - early) > tolerance * whole)
            throw Error("ring did not settle before " + std::to_string(w.end_s * 1e9) + " ns");
        periods.push_back(whole);
    }

    // least-squares slope of frequency against supply
    const double f0 = 1.0 / periods[0];
    double mean_v = 0.0, mean_f = 0.0;
    const double n = static_cast<double>(windows.size());
    for (std::size_t i = 0; i < windows.size(); ++i) {
        mean_v += windows[i].vdd_v / n;
        mean_f += 1.0 / periods[i] / n;
    }
    double sxy = 0.0, sxx = 0.0;
    for (std::size_t i = 0; i < windows.size(); ++i) {
        sxy += (windows[i].vdd_v - mean_v) * (1.0 / periods[i] - mean_f);
        sxx += (windows[i].vdd_v - mean_v) * (windows[i].vdd_v - mean_v);
    }
    if (sxx <= 0.0)
        throw Error("pushing windows share one supply");
    return {f0, sxy / sxx / f0};
}

// ------------------------------------------------------------------------
// Impulse sensitivity from charge kicks
// ------------------------------------------------------------------------

std::vector<Kick> fit_kicks(const std::vector<double>& edges, const KickTrain& train,
                            std::size_t* rejected)
{
    constexpr std::size_t before_edges = 4;
    constexpr std::size_t skip_edges   = 2;
    constexpr std::size_t after_edges  = 4;

    if (train.charge_c == 0.0)
        throw Error("kicks carry no charge");
    std::vector<Kick> kicks;
    std::size_t dropped = 0;
    for (std::size_t k = 0; k < train.count; ++k) {
        const double t_kick = train.first_s + static_cast<double>(k) * train.spacing_s;
        const auto   next   = std::upper_bound(edges.begin(), edges.end(), t_kick);
        const std::size_t first_after = static_cast<std::size_t>(next - edges.begin());
        if (first_after < before_edges || first_after + skip_edges + after_edges > edges.size())
            throw Error("kick " + std::to_string(k) + " has too few edges around it");
        if (k + 1 < train.count &&
            edges[first_after + skip_edges + after_edges - 1] > t_kick + train.spacing_s)
            throw Error("kicks are closer than the edges that measure them");

        // one slope, an intercept each side of the kick
        std::vector<double> index, time, side;
        for (std::size_t i = first_after - before_edges; i < first_after; ++i) {
            index.push_back(static_cast<double>(i));
            time.push_back(edges[i]);
            side.push_back(0.0);
        }
        for (std::size_t i = first_after + skip_edges; i < first_after + skip_edges + after_edges; ++i) {
            index.push_back(static_cast<double>(i));
            time.push_back(edges[i]);
            side.push_back(1.0);
        }
        double mean_i[2] = {0, 0}, mean_t[2] = {0, 0}, count[2] = {0, 0};
        for (std::size_t j = 0; j < index.size(); ++j) {
            const int s = side[j] > 0.5;
            mean_i[s] += index[j];
            mean_t[s] += time[j];
            count[s] += 1.0;
        }
        for (int s = 0; s < 2; ++s) {
            mean_i[s] /= count[s];
            mean_t[s] /= count[s];
        }
        double sxy = 0.0, sxx = 0.0;
        for (std::size_t j = 0; j < index.size(); ++j) {
            const int s = side[j] > 0.5;
            sxy += (index[j] - mean_i[s]) * (time[j] - mean_t[s]);
            sxx += (index[j] - mean_i[s]) * (index[j] - mean_i[s]);
        }
        const double period = sxy / sxx;
        const double shift  = (mean_t[1] - period * mean_i[1]) - (mean_t[0] - period * mean_i[0]);

        double worst = 0.0;
        for (std::size_t j = 0; j < index.size(); ++j) {
            const int s = side[j] > 0.5;
            const double line = mean_t[s] + period * (index[j] - mean_i[s]);
            worst = std::max(worst, std::fabs(time[j] - line));
        }
        if (worst > 0.01 * period || std::fabs(shift) > 0.1 * period) {
            ++dropped;
            continue;
        }

        Kick kick;
        kick.phase = (t_kick - edges[first_after - 1]) / period;
        kick.phase -= std::floor(kick.phase);
        kick.shift_s             = shift;
        kick.sensitivity_s_per_c = shift / train.charge_c;
        kicks.push_back(kick);
    }
    if (kicks.size() < std::min<std::size_t>(20, train.count))
        throw Error(std::to_string(dropped) + " of " + std::to_string(train.count) +
                    " kicks left edges off their lines");
    if (rejected)
        *rejected = dropped;
    std::sort(kicks.begin(), kicks.end(), [](const Kick& a, const Kick& b) { return a.phase < b.phase; });
    return kicks;
}

double sensitivity_at(const std::vector<Kick>& kicks, double phase)
{
    if (kicks.size() < 2)
        throw Error("fewer than two kicks");
    phase -= std::floor(phase);
    auto above = std::upper_bound(kicks.begin(), kicks.end(), phase,
                                  [](double p, const Kick& k) { return p < k.phase; });
    const Kick& high = above == kicks.end() ? kicks.front() : *above;
    const Kick& low  = above == kicks.begin() ? kicks.back() : *(above - 1);
    double span   = high.phase - low.phase;
    double offset = phase - low.phase;
    if (span <= 0.0)
        span += 1.0;
    if (offset < 0.0)
        offset += 1.0;
    return low.sensitivity_s_per_c +
           (high.sensitivity_s_per_c - low.sensitivity_s_per_c) * offset / span;
}

// ------------------------------------------------------------------------
// Bias points of a cycle and their noise
// ------------------------------------------------------------------------

std::vector<BiasPoint> bias_points(const Table& table, const std::vector<double>& edges,
                                   const std::vector<std::string>& nodes, double from,
                                   std::size_t count)
{
    const auto start = std::lower_bound(edges.begin(), edges.end(), from);
    if (start == edges.end() || start + 1 == edges.end())
        throw Error("no whole cycle after " + std::to_string(from * 1e9) + " ns");
    const double t0     = *start;
    const double period = *(start + 1) - t0;

    std::vector<BiasPoint> points;
    for (std::size_t j = 0; j < count; ++j) {
        BiasPoint point;
        point.phase = static_cast<double>(j) / static_cast<double>(count);
        for (const std::string& node : nodes)
            point.volts.push_back(value_at(table.time, table.column(node), t0 + point.phase * period));
        points.push_back(point);
    }
    return points;
}

NoisePoint noise_point(const Table& spectrum, double phase, double white_hz)
{
    const std::vector<double>& frequency = spectrum.time;
    const std::vector<double>& density   = spectrum.columns.begin()->second;
    if (frequency.front() <= 0.0 || frequency.front() >= white_hz)
        throw Error(spectrum.path + ": the sweep does not start below " + std::to_string(white_hz) + " Hz");

    std::size_t white = 0;
    for (std::size_t i = 0; i < frequency.size(); ++i)
        if (frequency[i] <= white_hz * 1.0001)
            white = i;

    NoisePoint point;
    point.phase           = phase;
    point.white_a2_per_hz = density[white] * density[white];
    const double low      = density.front() * density.front();
    point.flicker_a2      = std::max(0.0, (low - point.white_a2_per_hz) * frequency.front());
    return point;
}

RingNoise combine_noise(const std::vector<Kick>& kicks, const std::vector<NoisePoint>& points,
                        double period_s, int stages)
{
    if (points.empty())
        throw Error("no noise points");
    double white = 0.0, flicker = 0.0;
    const double n = static_cast<double>(points.size());
    for (const NoisePoint& p : points) {
        const double h = sensitivity_at(kicks, p.phase);
        white += h * h * p.white_a2_per_hz / n;
        flicker += h * std::sqrt(p.flicker_a2) / n;
    }
    if (white <= 0.0)
        throw Error("no white noise reaches the edges");

    // Timing drift has a single-sided rate density of stages * <h^2 S_w>, so
    // one period accumulates half of that times T.
    RingNoise noise;
    noise.period_s          = period_s;
    noise.period_jitter_s   = std::sqrt(stages * white * period_s / 2.0);
    noise.flicker_corner_hz = flicker * flicker / white;
    const double f0         = 1.0 / period_s;
    const double offset     = 1e6;
    const double timing     = stages * white / (two_pi * offset * two_pi * offset);
    noise.white_dbc_hz_1mhz = 10.0 * std::log10(0.5 * (two_pi * f0) * (two_pi * f0) * timing);
    return noise;
}

}  // namespace fit
