// ------------------------------------------------------------------------
// signals.cpp  Synthetic waveforms of the fit tests
// ------------------------------------------------------------------------

#include "signals.h"

#include "edges.h"

#include <cmath>
#include <random>

namespace signals {

std::vector<double> edges_of(const std::function<double(double)>& period, double from, double to,
                             double step)
{
    std::vector<double> edges;
    double phase = 0.0;
    for (double t = from; t < to; t += step) {
        // midpoint rule for the phase gained over one step
        const double gained = step / period(t + 0.5 * step);
        if (std::floor(phase + gained) > std::floor(phase)) {
            const double fraction = (std::floor(phase + gained) - phase) / gained;
            edges.push_back(t + fraction * step);
        }
        phase += gained;
    }
    return edges;
}

// Box-Muller on mt19937_64, whose sequence the standard fixes
void jitter(std::vector<double>& edges, double sigma, unsigned long long seed)
{
    std::mt19937_64 random(seed);
    auto uniform = [&] { return ((random() >> 11) + 0.5) * 0x1.0p-53; };
    for (double& edge : edges)
        edge += sigma * std::sqrt(-2.0 * std::log(uniform())) * std::cos(2.0 * M_PI * uniform());
}

fit::Table clock_table(const std::vector<double>& rising, double ramp, double step, double to,
                       const std::string& name)
{
    // corner points of the clock
    std::vector<double> corner_t = {0.0};
    std::vector<double> corner_v = {0.0};
    for (std::size_t k = 0; k < rising.size(); ++k) {
        const double fall = k + 1 < rising.size() ? 0.5 * (rising[k] + rising[k + 1])
                                                   : rising[k] + 0.5 * (rising[k] - rising[k - 1]);
        for (double t : {rising[k] - 0.5 * ramp, rising[k] + 0.5 * ramp, fall - 0.5 * ramp, fall + 0.5 * ramp})
            corner_t.push_back(t);
        for (double v : {0.0, vdd, vdd, 0.0})
            corner_v.push_back(v);
    }

    fit::Table table;
    table.path = "synthetic";
    std::vector<double>& value = table.columns[name];
    for (double t = 0.0; t <= to; t += step) {
        table.time.push_back(t);
        value.push_back(fit::value_at(corner_t, corner_v, t));
    }
    return table;
}

void add_column(fit::Table& table, const std::string& name, const std::function<double(double)>& value)
{
    std::vector<double>& column = table.columns[name];
    column.clear();
    for (double t : table.time)
        column.push_back(value(t));
}

}  // namespace signals
