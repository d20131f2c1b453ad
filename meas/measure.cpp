// ------------------------------------------------------------------------
// measure.cpp  Edge, period, lock and power measurements
// ------------------------------------------------------------------------

#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace meas {

std::string seconds(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

namespace {

double crossing(double t0, double v0, double t1, double v1, double threshold)
{
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0);
}

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    return t1 > t0 ? v0 + (v1 - v0) * (t - t0) / (t1 - t0) : v1;
}

std::size_t nearest_index(const std::vector<double>& times, double t)
{
    const auto after = std::lower_bound(times.begin(), times.end(), t);
    if (after == times.end())
        return times.size() - 1;
    if (after == times.begin())
        return 0;
    const auto before = after - 1;
    return static_cast<std::size_t>((t - *before <= *after - t ? before : after) - times.begin());
}

// Edges in (from, to]
int count_between(const std::vector<double>& edges, double from, double to)
{
    const auto first = std::upper_bound(edges.begin(), edges.end(), from);
    const auto last  = std::upper_bound(edges.begin(), edges.end(), to);
    return static_cast<int>(last - first);
}

}  // namespace

// ------------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------------

std::vector<double> rising_edges(const Trace& trace, double threshold)
{
    std::vector<double> edges;
    for (std::size_t k = 1; k < trace.time.size(); ++k) {
        const double v0 = trace.value[k - 1];
        const double v1 = trace.value[k];
        if (v0 < threshold && v1 >= threshold)
            edges.push_back(crossing(trace.time[k - 1], v0, trace.time[k], v1, threshold));
    }
    return edges;
}

std::vector<double> falling_edges(const Trace& trace, double threshold)
{
    std::vector<double> edges;
    for (std::size_t k = 1; k < trace.time.size(); ++k) {
        const double v0 = trace.value[k - 1];
        const double v1 = trace.value[k];
        if (v0 >= threshold && v1 < threshold)
            edges.push_back(crossing(trace.time[k - 1], v0, trace.time[k], v1, threshold));
    }
    return edges;
}

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), from);
    const auto last  = std::upper_bound(edges.begin(), edges.end(), to);
    return std::vector<double>(first, last);
}

double value_at(const Trace& trace, double t)
{
    const std::vector<double>& time = trace.time;
    if (time.empty() || t < time.front() || t > time.back())
        throw Error("time " + seconds(t) + " lies outside the record");

    const auto after = std::lower_bound(time.begin(), time.end(), t);
    const std::size_t k = static_cast<std::size_t>(after - time.begin());
    if (k == 0)
        return trace.value[0];
    return interpolate(time[k - 1], trace.value[k - 1], time[k], trace.value[k], t);
}

// ------------------------------------------------------------------------
// Period
// ------------------------------------------------------------------------

Period period_of(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw Error(std::to_string(edges.size()) + " rising edges in the window, at least 3 are needed");

    const std::size_t periods = edges.size() - 1;
    const double mean = (edges.back() - edges.front()) / static_cast<double>(periods);

    double sum_square = 0.0;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        const double deviation = edges[k] - edges[k - 1] - mean;
        sum_square += deviation * deviation;
    }
    return Period{edges.size(), mean, std::sqrt(sum_square / static_cast<double>(periods))};
}

// ------------------------------------------------------------------------
// Lock
// ------------------------------------------------------------------------

// A reference edge after the first fb edge is measured when its nearest fb
// edge has a predecessor, which the osc count needs, and when the record
// reaches the next falling reference edge, where the logic samples bb.
std::vector<Cycle> reference_cycles(const LockEdges& edges, const Trace& bb, double threshold)
{
    std::vector<Cycle> cycles;
    const std::vector<double>& fb = edges.fb_rise;
    if (fb.size() < 2)
        return cycles;

    for (const double t_ref : edges.ref_rise) {
        if (t_ref <= fb.front())
            continue;

        const auto fall = std::upper_bound(edges.ref_fall.begin(), edges.ref_fall.end(), t_ref);
        if (fall == edges.ref_fall.end())
            break;

        const std::size_t j = nearest_index(fb, t_ref);
        if (j == 0)
            continue;

        Cycle cycle;
        cycle.time        = t_ref;
        cycle.phase_error = fb[j] - t_ref;
        cycle.count       = count_between(edges.osc_rise, fb[j - 1], fb[j]);
        cycle.bb          = value_at(bb, *fall) >= threshold;
        cycles.push_back(cycle);
    }
    return cycles;
}

// ------------------------------------------------------------------------
// Power
// ------------------------------------------------------------------------

double mean_over(const Trace& trace, double from, double to)
{
    const std::vector<double>& t = trace.time;
    const std::vector<double>& v = trace.value;

    double area = 0.0;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double a = std::max(t[k - 1], from);
        const double b = std::min(t[k], to);
        if (b <= a)
            continue;
        const double v_a = interpolate(t[k - 1], v[k - 1], t[k], v[k], a);
        const double v_b = interpolate(t[k - 1], v[k - 1], t[k], v[k], b);
        area += 0.5 * (v_a + v_b) * (b - a);
    }
    return area / (to - from);
}

double mean_power(const Trace& current, double vdd, double from, double to)
{
    const std::vector<double>& t = current.time;
    if (!(from < to))
        throw Error("power window is empty (--from must be before --to)");
    if (t.empty() || from < t.front() || to > t.back())
        throw Error("power window " + seconds(from) + " to " + seconds(to)
                    + " lies outside the record");

    return -vdd * mean_over(current, from, to);
}

}  // namespace meas
