// ------------------------------------------------------------------------
// edges.cpp  Threshold crossings and periods over whole cycles
// ------------------------------------------------------------------------

#include "edges.h"

#include "table.h"

#include <algorithm>
#include <string>

namespace fit {

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size() && i < value.size(); ++i) {
        const double before = value[i - 1] - threshold;
        const double after  = value[i] - threshold;
        if (before < 0.0 && after >= 0.0) {
            const double fraction = before / (before - after);
            edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return edges;
}

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= from && t <= to)
            inside.push_back(t);
    return inside;
}

double period_before(const std::vector<double>& edges, double to, std::size_t cycles)
{
    const auto last = std::upper_bound(edges.begin(), edges.end(), to);
    const std::size_t count = static_cast<std::size_t>(last - edges.begin());
    if (cycles == 0 || count < cycles + 1)
        throw Error("fewer than " + std::to_string(cycles) + " whole cycles before " +
                    std::to_string(to * 1e9) + " ns");
    return (edges[count - 1] - edges[count - 1 - cycles]) / static_cast<double>(cycles);
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    const std::size_t i =
        static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const double span = time[i] - time[i - 1];
    if (span <= 0.0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

double mean_between(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to)
{
    if (to <= from)
        throw Error("empty averaging window");
    double area = 0.0;
    double t0   = from;
    double v0   = value_at(time, value, from);
    auto next   = std::upper_bound(time.begin(), time.end(), from);
    for (; next != time.end() && *next < to; ++next) {
        const std::size_t i = static_cast<std::size_t>(next - time.begin());
        area += 0.5 * (v0 + value[i]) * (time[i] - t0);
        t0 = time[i];
        v0 = value[i];
    }
    area += 0.5 * (v0 + value_at(time, value, to)) * (to - t0);
    return area / (to - from);
}

}  // namespace fit
