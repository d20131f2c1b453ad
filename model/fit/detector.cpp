// ------------------------------------------------------------------------
// detector.cpp  Offset and resolution of the bang-bang detector
// ------------------------------------------------------------------------

#include "detector.h"

#include "edges.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <ostream>
#include <sstream>

namespace fit {

namespace {

struct Decision {
    double skew_s;
    bool   high;
    double delay_s;      // bb crossing after the later input edge, or -1 without a change
};

}  // namespace

DetectorFit fit_detector(const Table& table, const std::string& bb_column,
                         const std::vector<SkewCycle>& cycles, double vdd_v)
{
    const std::vector<double>& bb = table.column(bb_column);
    const double mid = 0.5 * vdd_v;

    std::vector<Decision> decisions;
    for (const SkewCycle& c : cycles) {
        const double level = value_at(table.time, bb, c.sample_s);
        if (level > 0.1 * vdd_v && level < 0.9 * vdd_v)
            throw Error("bb is undecided at the sample after skew " + std::to_string(c.skew_s * 1e12) + " ps");

        // first crossing of mid after the later input edge
        const double later = c.ref_s + std::max(0.0, c.skew_s);
        double delay = -1.0;
        for (std::size_t i = 1; i < table.time.size(); ++i) {
            if (table.time[i] <= later)
                continue;
            if (table.time[i - 1] >= c.sample_s)
                break;
            const double a = bb[i - 1] - mid, b = bb[i] - mid;
            if ((a < 0.0) != (b < 0.0)) {
                const double t = table.time[i - 1] + a / (a - b) * (table.time[i] - table.time[i - 1]);
                delay = t - later;
                break;
            }
        }
        decisions.push_back({c.skew_s, level > mid, delay});
    }

    // A skew whose decision follows the preset lies in the undecided band
    // and is set aside. The others must change decision once along the sweep.
    std::map<double, int> votes;
    for (const Decision& d : decisions)
        votes[d.skew_s] |= d.high ? 2 : 1;
    std::map<double, bool> by_skew;
    std::vector<double> tied;
    for (const auto& entry : votes) {
        if (entry.second == 3)
            tied.push_back(entry.first);
        else
            by_skew[entry.first] = entry.second == 2;
    }
    if (by_skew.size() < 4)
        throw Error("fewer than four skews");
    std::size_t changes = 0;
    double below = 0.0, above = 0.0;
    for (auto it = std::next(by_skew.begin()); it != by_skew.end(); ++it)
        if (it->second != std::prev(it)->second) {
            ++changes;
            below = std::prev(it)->first;
            above = it->first;
        }
    if (changes != 1)
        throw Error("bb changes " + std::to_string(changes) + " times along the skew sweep");
    for (double skew : tied)
        if (skew < below || skew > above)
            throw Error("decision at skew " + std::to_string(skew * 1e12) +
                        " ps follows the preset outside the switch point");

    DetectorFit result;
    result.high_when_late = by_skew.rbegin()->second;

    // Decision delay grows as tau ln(1 / |skew - s|) near the switch point s,
    // on top of a rise or fall delay of bb on each side. A golden search
    // over s inside the bracket fits tau and the two delays by lines.
    constexpr double near_s = 2.5e-12;
    const double middle = 0.5 * (below + above);
    std::vector<const Decision*> near;
    for (const Decision& d : decisions)
        if (d.delay_s > 0.0 && by_skew.count(d.skew_s) && std::fabs(d.skew_s - middle) <= near_s)
            near.push_back(&d);
    auto residual = [&](double s, double& tau, double& log_t) {
        double mx[2] = {0, 0}, my[2] = {0, 0}, n[2] = {0, 0};
        for (const Decision* d : near) {
            const int side = d->skew_s > s;
            mx[side] += std::log(std::fabs(d->skew_s - s));
            my[side] += d->delay_s;
            n[side] += 1;
        }
        double sxy = 0, sxx = 0;
        for (const Decision* d : near) {
            const int side = d->skew_s > s;
            const double x = std::log(std::fabs(d->skew_s - s)) - mx[side] / n[side];
            sxy += x * (d->delay_s - my[side] / n[side]);
            sxx += x * x;
        }
        tau = sxx > 0 ? -sxy / sxx : 0.0;
        double sum = 0;
        for (const Decision* d : near) {
            const int side = d->skew_s > s;
            const double x = std::log(std::fabs(d->skew_s - s)) - mx[side] / n[side];
            const double e = d->delay_s - my[side] / n[side] + tau * x;
            sum += e * e;
        }
        // undecided width at the faster side's intercept: delay = c - tau ln|x|
        double intercept = 1e300;
        for (int side = 0; side < 2; ++side)
            if (n[side] > 0)
                intercept = std::min(intercept, my[side] / n[side] + tau * mx[side] / n[side]);
        log_t = tau > 0 ? intercept / tau : 0.0;
        return sum;
    };
    if (near.size() < 4)
        throw Error("fewer than four decisions with a change of bb near the switch point");

    const double golden = 0.6180339887498949;
    double lo = below + 1e-3 * (above - below), hi = above - 1e-3 * (above - below);
    double tau = 0, log_t = 0;
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double a = hi - golden * (hi - lo), b = lo + golden * (hi - lo);
        if (residual(a, tau, log_t) < residual(b, tau, log_t))
            hi = b;
        else
            lo = a;
    }
    result.switch_skew_s = 0.5 * (lo + hi);
    residual(result.switch_skew_s, tau, log_t);
    if (tau <= 0.0)
        throw Error("decision delay does not grow toward the switch point");
    result.regeneration_s = tau;
    result.offset_s       = -result.switch_skew_s;

    // Skews within exp((c - t)/tau) of the switch point are still undecided
    // at the sample; a uniform band of that half width has rms w/sqrt(3).
    double window = 0.0;
    for (const SkewCycle& c : cycles)
        window = std::max(window, c.sample_s - c.ref_s);
    result.sigma_s = std::exp(log_t - window / tau) / std::sqrt(3.0);
    return result;
}

}  // namespace fit

// ------------------------------------------------------------------------
// Skew sweep
// ------------------------------------------------------------------------

namespace fit {

std::vector<SkewCycle> skew_cycles(const SkewPlan& plan)
{
    std::vector<SkewCycle> cycles;
    double t = plan.first_s;
    for (double preset : {-plan.preset_s, plan.preset_s})
        for (double skew : plan.skews_s) {
            cycles.push_back({t, preset, t + 0.5 * plan.period_s});
            t += plan.period_s;
            cycles.push_back({t, skew, t + 0.5 * plan.period_s});
            t += plan.period_s;
        }
    return cycles;
}

void write_skew_sources(std::ostream& out, const SkewPlan& plan, double vdd_v)
{
    const std::vector<SkewCycle> cycles = skew_cycles(plan);
    const double high = 0.5 * plan.period_s;
    out << std::setprecision(12);
    for (const char* name : {"ref", "fb"}) {
        const bool fb = name[0] == 'f';
        out << "v" << name << "s " << name << "s 0 pwl(0 0";
        for (const SkewCycle& c : cycles) {
            const double rise = c.ref_s - 0.5 * plan.edge_s + (fb ? c.skew_s : 0.0);
            out << "\n+ " << rise << " 0 " << rise + plan.edge_s << " " << vdd_v << " "
                << rise + high << " " << vdd_v << " " << rise + high + plan.edge_s << " 0";
        }
        out << ")\n";
    }
}

void write_skew_cycles(std::ostream& out, const std::vector<SkewCycle>& cycles)
{
    out << "# ref_s skew_s sample_s\n" << std::setprecision(12);
    for (const SkewCycle& c : cycles)
        out << c.ref_s << " " << c.skew_s << " " << c.sample_s << "\n";
}

std::vector<SkewCycle> read_skew_cycles(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    std::vector<SkewCycle> cycles;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        SkewCycle c;
        if (!(words >> c.ref_s >> c.skew_s >> c.sample_s))
            throw Error(path + ": not a cycle line: " + line);
        cycles.push_back(c);
    }
    if (cycles.empty())
        throw Error(path + ": no cycles");
    return cycles;
}

}  // namespace fit
