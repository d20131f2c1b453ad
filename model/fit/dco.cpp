// ------------------------------------------------------------------------
// dco.cpp  DCO code steps: schedule, bit weights, lag and supply residue
// ------------------------------------------------------------------------

#include "dco.h"

#include "edges.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <ostream>
#include <sstream>

namespace fit {

namespace {

constexpr double edge_s       = 30e-12;
constexpr int    divide_tap   = 8;
constexpr double rail_margin  = 0.05;

std::string bit_label(const char* bus, int bit)
{
    return std::string(bus) + std::to_string(bit);
}

double line_level(const Segment& segment, const std::string& line, double vdd_v)
{
    int bit = 0;
    if (line.rfind("coarse", 0) == 0)
        bit = segment.code.coarse >> std::stoi(line.substr(6)) & 1;
    else if (line.rfind("fine", 0) == 0)
        bit = segment.code.fine >> std::stoi(line.substr(4)) & 1;
    else if (line == "dsm")
        bit = segment.code.dsm;
    else if (line == "rsel1")
        bit = segment.rsel >> 1 & 1;
    else if (line == "rsel0")
        bit = segment.rsel & 1;
    return bit * vdd_v;
}

void write_pwl(std::ostream& out, const std::string& name, const std::string& node,
               const std::vector<double>& times, const std::vector<double>& levels)
{
    out << "v" << name << " " << node << " 0 pwl(0 " << levels.front();
    for (std::size_t i = 1; i < levels.size(); ++i)
        if (levels[i] != levels[i - 1])
            out << " " << times[i] << " " << levels[i - 1] << " " << times[i] + edge_s << " "
                << levels[i];
    out << ")\n";
}

}  // namespace

// ------------------------------------------------------------------------
// Prediction and schedule
// ------------------------------------------------------------------------

// The transistor core settles within about 1.4% of 8/(R_u C_sub) and about
// 11% under the law with the reservoir term (failure note on the dco
// bench's code prediction), so the reservoir term is left out.
double predicted_frequency_hz(const CoreDesign& design, const CornerScale& scale, const Code& code)
{
    const double c_sub = scale.capacitance_scale *
                         (design.fixed_f + code.coarse * design.coarse_unit_f +
                          (code.fine + code.dsm) * design.fine_unit_f);
    return 8.0 / (scale.unit_resistor_ohm * c_sub);
}

int rsel_for(double frequency_hz)
{
    const double n = std::round(frequency_hz / 50e6);
    if (n <= 9)
        return 0;
    if (n <= 11)
        return 1;
    if (n <= 13)
        return 2;
    return 3;
}

Schedule plan_schedule(const CoreDesign& design, const CornerScale& scale, double vdd_v,
                       const PlanOptions& options)
{
    Schedule schedule;
    schedule.frequency_low_hz  = options.low_hz;
    schedule.frequency_high_hz = options.high_hz;

    // Base: every bit to be toggled clear, so each toggle adds capacitance,
    // and fine before and after the toggle inside the hop window 64 to 448
    // where the loop runs. Of the codes within 0.2% of the target the one
    // whose step is centred nearest fine 256 is taken.
    int coarse_mask = 0, fine_mask = 0;
    for (const std::string& label : options.bits) {
        if (label.rfind("fine", 0) == 0)
            fine_mask |= 1 << std::stoi(label.substr(4));
        else if (label.rfind("coarse", 0) == 0)
            coarse_mask |= 1 << std::stoi(label.substr(6));
    }
    if (options.bits.empty()) {
        coarse_mask = 1;
        fine_mask   = 256;
    }
    Code base;
    double best = 1e300;
    for (int coarse = 0; coarse < 32; ++coarse)
        for (int fine = 0; fine < 512; ++fine) {
            if ((coarse & coarse_mask) || (fine & fine_mask))
                continue;
            const Code code{coarse, fine, 0};
            const double error = std::fabs(predicted_frequency_hz(design, scale, code) - options.target_hz);
            const int toggled  = fine | fine_mask;
            const double score = (error > 0.002 * options.target_hz ? error : 0.0) +
                                 (fine >= 64 && toggled <= 448 ? 0.0 : 1e9) +
                                 std::abs(fine + toggled - 512);
            if (score < best) {
                best = score;
                base = code;
            }
        }

    // rsel stays at the base's, as the logic sets it from N alone, so a
    // step is the code's step only
    double time = 0.0;
    const int rsel = rsel_for(predicted_frequency_hz(design, scale, base));
    auto add = [&](const std::string& label, const Code& code, double length, double vdd) {
        schedule.segments.push_back({label, time, time + length, code, rsel, vdd});
        time += length;
    };
    auto in_range = [&](const Code& code) {
        const double f = predicted_frequency_hz(design, scale, code);
        return f >= options.low_hz && f <= options.high_hz;
    };

    add("base", base, options.first_s, vdd_v);

    std::vector<std::string> bits = options.bits;
    if (bits.empty()) {
        bits.push_back("dsm");
        for (int bit = 0; bit < 9; ++bit)
            bits.push_back(bit_label("fine", bit));
        for (int bit = 0; bit < 5; ++bit)
            bits.push_back(bit_label("coarse", bit));
    }
    Code last = base;
    for (const std::string& label : bits) {
        Code toggled = base;
        if (label == "dsm")
            toggled.dsm = 1;
        else if (label.rfind("fine", 0) == 0)
            toggled.fine = base.fine ^ (1 << std::stoi(label.substr(4)));
        else if (label.rfind("coarse", 0) == 0)
            toggled.coarse = base.coarse ^ (1 << std::stoi(label.substr(6)));
        else
            throw Error("unknown bit " + label);
        if (in_range(toggled)) {
            add(label, toggled, options.segment_s, vdd_v);
            last = toggled;
        }
    }
    if (options.supply_s > 0.0)
        add("supply", last, options.supply_s, vdd_v * (1.0 + options.supply_step));
    return schedule;
}

void write_schedule(std::ostream& out, const Schedule& schedule)
{
    out << "# frequency_low_hz " << schedule.frequency_low_hz << "\n";
    out << "# frequency_high_hz " << schedule.frequency_high_hz << "\n";
    out << "# label      start_s        end_s          coarse fine dsm rsel vdd_v\n";
    out << std::setprecision(9);
    for (const Segment& s : schedule.segments)
        out << std::left << std::setw(12) << s.label << " " << std::setw(14) << s.start_s << " "
            << std::setw(14) << s.end_s << " " << std::setw(6) << s.code.coarse << " "
            << std::setw(4) << s.code.fine << " " << std::setw(3) << s.code.dsm << " "
            << std::setw(4) << s.rsel << " " << s.vdd_v << "\n";
}

Schedule read_schedule(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    Schedule schedule;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;
        if (first == "#") {
            std::string key;
            double value = 0.0;
            if (words >> key >> value) {
                if (key == "frequency_low_hz")
                    schedule.frequency_low_hz = value;
                else if (key == "frequency_high_hz")
                    schedule.frequency_high_hz = value;
            }
            continue;
        }
        Segment s;
        s.label = first;
        if (!(words >> s.start_s >> s.end_s >> s.code.coarse >> s.code.fine >> s.code.dsm >> s.rsel >>
              s.vdd_v) ||
            s.end_s <= s.start_s)
            throw Error(path + ":" + std::to_string(number) + ": not a schedule line");
        schedule.segments.push_back(s);
    }
    if (schedule.segments.empty() || schedule.segments.front().label != "base")
        throw Error(path + ": the schedule does not start with its base segment");
    return schedule;
}

void write_sources(std::ostream& out, const Schedule& schedule, double vdd_v)
{
    std::vector<double> times;
    for (const Segment& s : schedule.segments)
        times.push_back(s.start_s);

    std::vector<std::string> lines;
    for (int bit = 4; bit >= 0; --bit)
        lines.push_back(bit_label("coarse", bit));
    for (int bit = 8; bit >= 0; --bit)
        lines.push_back(bit_label("fine", bit));
    lines.push_back("dsm");
    lines.push_back("rsel1");
    lines.push_back("rsel0");

    out << std::setprecision(9);
    for (const std::string& line : lines) {
        std::vector<double> levels;
        for (const Segment& s : schedule.segments)
            levels.push_back(line_level(s, line, vdd_v));
        write_pwl(out, line + "s", line + "s", times, levels);
        out << "r" << line << " " << line << "s " << line << " 1k\n";
    }

    std::vector<double> supplies;
    for (const Segment& s : schedule.segments)
        supplies.push_back(s.vdd_v);
    write_pwl(out, "dd", "vdd", times, supplies);
}

// ------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------

namespace {

constexpr int step_grid      = 48;   // points a side of the first search
constexpr int step_grid_fast = 24;   // the same with a fast lag, three sides
constexpr int step_rounds    = 10;   // refinements around the best point
constexpr int step_fine      = 9;

// Mean frequency over one tap8 period, as a share of the step
struct StepSample {
    double from_s;
    double to_s;
    double share;
};

struct StepTrial {
    double start_s;
    double fast_lag_s;   // 0: the jump arrives at once
    double lag_s;
    double jump;
    double settled;      // settled step against the segment's last window
    double misfit;       // sum of squares
};

// Mean of exp(-(t - start) / lag) over from to to, both after start
double mean_decay(double from_s, double to_s, double start_s, double lag_s)
{
    if (lag_s <= 0.0)
        return 0.0;
    return lag_s * (std::exp(-(from_s - start_s) / lag_s) - std::exp(-(to_s - start_s) / lag_s)) /
           (to_s - from_s);
}

// The window mean of A (1 - J exp(-(t - start) / fast) - (1 - J) exp(-(t -
// start) / lag)) after start is A fixed + A J per_jump, so for a start and
// both lags the settled step A and the jump J come from a linear fit. A
// negative J with a fast lag is a fast pole in series with the lag,
// J = -fast/(lag - fast). A jump outside 0 to 1 (-1 to 1 with a fast lag)
// is clamped and A fitted alone.
StepTrial try_step(const std::vector<StepSample>& samples, double start_s, double fast_lag_s,
                   double lag_s, std::vector<double>* errors = nullptr)
{
    std::vector<double> fixed(samples.size()), per_jump(samples.size());
    double spp = 0.0, spq = 0.0, sqq = 0.0, spy = 0.0, sqy = 0.0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const StepSample& s = samples[k];
        const double from   = std::max(s.from_s, start_s);
        if (s.to_s > start_s) {
            const double after = (s.to_s - from) / (s.to_s - s.from_s);
            const double slow  = after * mean_decay(from, s.to_s, start_s, lag_s);
            const double fast  = after * mean_decay(from, s.to_s, start_s, fast_lag_s);
            fixed[k]    = after - slow;
            per_jump[k] = slow - fast;
        }
        spp += fixed[k] * fixed[k];
        spq += fixed[k] * per_jump[k];
        sqq += per_jump[k] * per_jump[k];
        spy += fixed[k] * s.share;
        sqy += per_jump[k] * s.share;
    }

    StepTrial trial{start_s, fast_lag_s, lag_s, 0.0, 0.0, 0.0};
    const double determinant = spp * sqq - spq * spq;
    if (determinant > 1e-12 * spp * sqq) {
        const double settled = (sqq * spy - spq * sqy) / determinant;
        const double jumped  = (spp * sqy - spq * spy) / determinant;
        trial.jump = settled > 0.0 ? jumped / settled : 0.0;
    }
    trial.jump = std::clamp(trial.jump, fast_lag_s > 0.0 ? -1.0 : 0.0, 1.0);
    const double sxx = spp + 2.0 * trial.jump * spq + trial.jump * trial.jump * sqq;
    trial.settled    = sxx > 0.0 ? (spy + trial.jump * sqy) / sxx : 0.0;

    for (std::size_t k = 0; k < samples.size(); ++k) {
        const double error =
            samples[k].share - trial.settled * (fixed[k] + trial.jump * per_jump[k]);
        trial.misfit += error * error;
        if (errors)
            errors->push_back(error);
    }
    return trial;
}

// Log-spaced range of one time constant
struct LagRange {
    double low;
    double high;

    double at(int i, int points) const { return std::exp(low + (high - low) * i / (points - 1)); }
};

// Dead time up to delay_high_s and each lag on a log grid, then finer grids
// around the best point, each spanning two steps of the last either side.
// With `fast` false the jump arrives at once.
StepTrial search_step(const std::vector<StepSample>& samples, double step_s, double record_s,
                      double shortest_s, double delay_high_s, bool fast)
{
    double delay_low = 0.0, delay_high = delay_high_s;
    LagRange lag{std::log(shortest_s), std::log(10.0 * record_s)};
    LagRange fast_lag{std::log(shortest_s), std::log(record_s)};
    StepTrial best{0.0, 0.0, 0.0, 0.0, 0.0, 1e300};
    int points = fast ? step_grid_fast : step_grid;
    for (int round = 0; round <= step_rounds; ++round) {
        const int fast_points = fast ? points : 1;
        for (int i = 0; i < points; ++i)
            for (int j = 0; j < points; ++j)
                for (int k = 0; k < fast_points; ++k) {
                    const double delay = delay_low + (delay_high - delay_low) * i / (points - 1);
                    const double slow  = lag.at(j, points);
                    const double quick = fast ? fast_lag.at(k, points) : 0.0;
                    if (quick >= slow)
                        continue;
                    const StepTrial trial = try_step(samples, step_s + delay, quick, slow);
                    if (trial.misfit < best.misfit)
                        best = trial;
                }
        const double delay_span = 2.0 * (delay_high - delay_low) / (points - 1);
        const double lag_span   = 2.0 * (lag.high - lag.low) / (points - 1);
        const double fast_span  = 2.0 * (fast_lag.high - fast_lag.low) / (points - 1);
        const double delay      = best.start_s - step_s;
        delay_low  = std::max(0.0, delay - delay_span);
        delay_high = std::min(record_s, delay + delay_span);
        lag        = {std::max(std::log(shortest_s), std::log(best.lag_s) - lag_span),
                      std::log(best.lag_s) + lag_span};
        if (fast)
            fast_lag = {std::max(std::log(shortest_s), std::log(best.fast_lag_s) - fast_span),
                        std::log(best.fast_lag_s) + fast_span};
        points = step_fine;
    }
    return best;
}

}  // namespace

StepResponse fit_step(const std::vector<double>& edges, double step_s, double end_s,
                      double period_before_s, double period_after_s, double residual_bound)
{
    // Each tap8 period gives the mean frequency over it exactly, so the
    // model's response is averaged over the same windows. The first window
    // holds the step.
    const double step_hz = 1.0 / period_after_s - 1.0 / period_before_s;
    if (!(std::fabs(step_hz) > 0.0))
        throw Error("code step with no period change");
    std::vector<double> after = edges_between(edges, step_s, end_s);
    const auto before = std::upper_bound(edges.begin(), edges.end(), step_s);
    if (before != edges.begin())
        after.insert(after.begin(), *(before - 1));

    std::vector<StepSample> samples;
    double peak = 0.0;
    for (std::size_t k = 0; k + 1 < after.size(); ++k) {
        const double frequency = 1.0 / (after[k + 1] - after[k]);
        const double share     = (frequency - 1.0 / period_before_s) / step_hz;
        samples.push_back({after[k], after[k + 1], share});
        peak = std::max(peak, share);
    }
    if (samples.size() < 6)
        throw Error("fewer than six tap8 periods after the code step");

    // Lags from a tenth of a tap8 period, and the dead time first over half
    // the record with the jump at once. A fast lag takes time that such a
    // fit gives the dead time, so with a fast lag the dead time is searched
    // only up to that fit's and one tap8 period more. The closer fit is taken.
    const double record   = end_s - step_s;
    const double shortest = 0.1 * period_after_s;
    StepTrial best = search_step(samples, step_s, record, shortest, 0.5 * record, false);
    const double delay_high = best.start_s - step_s + period_after_s;
    const StepTrial fast = search_step(samples, step_s, record, shortest, delay_high, true);
    if (fast.misfit < best.misfit)
        best = fast;

    std::vector<double> errors;
    try_step(samples, best.start_s, best.fast_lag_s, best.lag_s, &errors);
    StepResponse response;
    response.delay_s    = best.start_s - step_s;
    response.jump       = best.jump;
    response.fast_lag_s = best.fast_lag_s;
    response.lag_s      = best.lag_s;
    response.settled    = best.settled;
    response.residual   = std::sqrt(best.misfit / samples.size());
    response.worst      = 0.0;
    for (double error : errors)
        response.worst = std::max(response.worst, std::fabs(error));
    response.overshoot  = peak - 1.0;
    if (response.worst > residual_bound) {
        std::ostringstream text;
        text << "poor step fit: the jump of " << response.jump << " with fast lag of "
             << response.fast_lag_s * 1e9 << " ns and lag of " << response.lag_s * 1e9
             << " ns miss a tap8 sample by " << response.worst << " of the step (rms " << response.residual
             << "), bound " << residual_bound;
        throw PoorStepFit(text.str());
    }
    return response;
}

// ------------------------------------------------------------------------
// Settling time and overshoot
// ------------------------------------------------------------------------

StepSettling settle_step(const std::vector<double>& edges, double step_s, double end_s,
                         double before_hz, const SettlingRule& rule)
{
    const std::vector<double> after = edges_between(edges, step_s, end_s);
    const std::size_t w = rule.window;
    if (w < 1 || before_hz <= 0.0)
        throw Error("settling needs a window of at least one tap8 period and a frequency before the step");
    if (after.size() < (rule.after + 3) * w + 1)
        throw Error("too few tap8 periods after the code step to read its settling");

    // Sliding windows of w periods, one a tap8 edge
    const std::size_t windows = after.size() - w;
    std::vector<double> frequency(windows), centre(windows);
    for (std::size_t k = 0; k < windows; ++k) {
        frequency[k] = static_cast<double>(w) / (after[k + w] - after[k]);
        centre[k]    = 0.5 * (after[k] + after[k + w]);
    }

    // Final frequency over the last two windows, each against the other
    StepSettling result{};
    const std::size_t last = after.size() - 1;
    result.before_hz   = before_hz;
    result.final_hz    = static_cast<double>(2 * w) / (after[last] - after[last - 2 * w]);
    result.final_drift = std::fabs(frequency[windows - 1] / frequency[windows - 1 - w] - 1.0);
    const double step  = result.final_hz - before_hz;
    if (!(std::fabs(step) > 2.0 * rule.band * result.final_hz))
        throw Error("the code step moves the frequency by less than twice the settling band");
    if (result.final_drift > rule.band)
        throw Error("the step's last two windows differ by " + std::to_string(result.final_drift * 1e6) +
                    " ppm, more than the band");

    // Last window outside the band, and the peak beyond the final frequency
    std::size_t outside = windows;
    double peak = 0.0;
    for (std::size_t k = 0; k < windows; ++k) {
        if (std::fabs(frequency[k] / result.final_hz - 1.0) > rule.band)
            outside = k;
        peak = std::max(peak, (frequency[k] - result.final_hz) / step);
    }
    if (outside != windows && outside + (rule.after + 2) * w + 1 > windows)
        throw Error("the frequency leaves the settling band within " + std::to_string(rule.after) +
                    " windows of the last two");
    result.settle_s  = (outside == windows ? centre[0] : centre[outside + 1]) - step_s;
    result.overshoot = peak;
    return result;
}

// ------------------------------------------------------------------------
// Segments
// ------------------------------------------------------------------------

DcoFit fit_dco(const Schedule& schedule, const Table& table, const std::string& tap_column,
               const std::string& control_column, double threshold_v, const SettleRule& rule,
               double target_hz)
{
    const std::vector<double> edges = rising_edges(table.time, table.column(tap_column), threshold_v);
    const std::vector<double>& control = table.column(control_column);
    if (table.time.back() < schedule.segments.back().end_s * 0.999)
        throw Error(table.path + ": the run ends before the last segment");
    if (rule.window_cycles < 4 || rule.window_cycles % 2 != 0)
        throw Error("the settling window must be an even count of at least four tap8 periods");

    // The base has no step of its own: it is held to the tolerance of the
    // step that follows it, since every weight is taken against it.
    DcoFit result{};
    double previous_period = 0.0;
    std::vector<double> periods;
    for (const Segment& s : schedule.segments) {
        const std::vector<double> inside = edges_between(edges, s.start_s, s.end_s);
        if (inside.size() < rule.window_cycles + 1)
            throw Error("segment " + s.label + ": the oscillator gives fewer than " +
                        std::to_string(rule.window_cycles) + " tap8 periods");
        periods.push_back((inside.back() - inside[inside.size() - 1 - rule.window_cycles]) /
                          static_cast<double>(rule.window_cycles * divide_tap));
    }
    for (std::size_t k = 0; k < schedule.segments.size(); ++k) {
        const Segment& s = schedule.segments[k];
        SegmentResult r;
        r.label = s.label;
        const std::vector<double> inside = edges_between(edges, s.start_s, s.end_s);
        const std::size_t last = inside.size() - 1;
        const double      from = inside[last - rule.window_cycles];
        r.period_s = periods[k];
        // The two halves of the window are compared, because one tap8 period
        // carries about 0.1 ps of numerical noise an output period.
        const std::size_t half = rule.window_cycles / 2;
        const double half_last = inside[last] - inside[last - half];
        const double half_prev = inside[last - half] - from;
        r.drift_s   = std::fabs(half_last - half_prev) / static_cast<double>(half * divide_tap);
        r.control_v = mean_between(table.time, control, from, inside[last]);

        double step = previous_period > 0.0 ? std::fabs(r.period_s - previous_period) : 0.0;
        if (k == 0 && periods.size() > 1)
            step = std::fabs(periods[1] - periods[0]);
        r.settled = r.drift_s <= std::max(rule.tolerance * step, rule.floor * r.period_s);
        if (!r.settled && !rule.keep_unsettled)
            throw Error("segment " + s.label + " did not settle: drift " +
                        std::to_string(r.drift_s * 1e12) + " ps a period");
        if (!r.settled && result.unsettled.empty())
            result.unsettled = s.label;
        if (r.control_v < rail_margin || r.control_v > s.vdd_v - rail_margin)
            throw Error("segment " + s.label + ": control at a rail (" +
                        std::to_string(r.control_v) + " V)");
        result.segments.push_back(r);
        previous_period = r.period_s;
    }

    auto find = [&](const std::string& label) -> const SegmentResult* {
        for (const SegmentResult& r : result.segments)
            if (r.label == label)
                return &r;
        return nullptr;
    };
    auto segment_of = [&](const std::string& label) -> const Segment& {
        for (const Segment& s : schedule.segments)
            if (s.label == label)
                return s;
        throw Error("no segment " + label);
    };

    const SegmentResult* base = find("base");
    const Code base_code      = schedule.segments.front().code;
    result.base_control_v     = base->control_v;

    // supply residue with codes frozen, in fractional frequency per volt,
    // where the schedule ends on a supply step
    const SegmentResult* supply = find("supply");
    const std::size_t nominal   = result.segments.size() - (supply ? 1 : 0);
    result.residue_measured     = supply != nullptr;
    result.residue_per_v        = 0.0;
    if (supply) {
        const Segment& supply_segment = segment_of("supply");
        const SegmentResult* before   = &result.segments[nominal - 1];
        const Segment& before_segment = schedule.segments[nominal - 1];
        const double dv = supply_segment.vdd_v - before_segment.vdd_v;
        if (dv == 0.0)
            throw Error("the supply segment has no supply step");
        result.residue_per_v = -(supply->period_s - before->period_s) / before->period_s / dv;
    }
    result.bits_run = nominal > 1;

    // control against frequency over the segments at the nominal supply,
    // a least-squares line taken to the target
    double n = 0, mf = 0, mc = 0;
    for (std::size_t k = 0; k < nominal; ++k) {
        mf += 1.0 / result.segments[k].period_s;
        mc += result.segments[k].control_v;
        n += 1;
    }
    mf /= n;
    mc /= n;
    double sfc = 0, sff = 0;
    for (std::size_t k = 0; k < nominal; ++k) {
        const double df = 1.0 / result.segments[k].period_s - mf;
        sfc += df * (result.segments[k].control_v - mc);
        sff += df * df;
    }
    result.target_control_v = sff > 0 ? mc + sfc / sff * (target_hz - mf) : mc;
    if (!result.bits_run)
        return result;

    // bit weights, each against the base
    auto weight = [&](const std::string& label, bool& measured) {
        const SegmentResult* r = find(label);
        measured = r != nullptr;
        if (!r)
            return 0.0;
        const Code& code = segment_of(label).code;
        const bool added = code.coarse > base_code.coarse || code.fine > base_code.fine ||
                           code.dsm > base_code.dsm;
        return (added ? 1.0 : -1.0) * (r->period_s - base->period_s);
    };
    for (int bit = 0; bit < 9; ++bit)
        result.fine_bit_s[bit] = weight(bit_label("fine", bit), result.fine_measured[bit]);
    for (int bit = 0; bit < 5; ++bit)
        result.coarse_bit_s[bit] = weight(bit_label("coarse", bit), result.coarse_measured[bit]);
    result.dsm_s = weight("dsm", result.dsm_measured);

    // A bit that was not run takes the weight of the nearest bit that was,
    // scaled by its count of unit cells: the banks are binary counts of one
    // coarse and one fine cell, and the dsm bit is one fine cell.
    auto fill = [&](double* weights, const bool* measured, int count, const char* bus) {
        for (int bit = 0; bit < count; ++bit) {
            if (measured[bit] || (bus[0] == 'c' && result.coarse_from_design))
                continue;
            int nearest = -1;
            for (int other = 0; other < count; ++other)
                if (measured[other] && (nearest < 0 || std::abs(other - bit) < std::abs(nearest - bit)))
                    nearest = other;
            if (nearest < 0)
                throw Error(std::string("no ") + bus + " bit was run inside the ring's range");
            weights[bit] = std::ldexp(weights[nearest], bit - nearest);
        }
    };
    fill(result.fine_bit_s, result.fine_measured, 9, "fine");

    // With no coarse bit run, a coarse cell is C_u / c_f fine cells by design
    result.coarse_from_design = true;
    for (int bit = 0; bit < 5; ++bit)
        result.coarse_from_design = result.coarse_from_design && !result.coarse_measured[bit];
    if (result.coarse_from_design) {
        const CoreDesign design;
        for (int bit = 0; bit < 5; ++bit)
            result.coarse_bit_s[bit] =
                std::ldexp(result.fine_bit_s[0] * design.coarse_unit_f / design.fine_unit_f, bit);
    }
    fill(result.coarse_bit_s, result.coarse_measured, 5, "coarse");
    if (!result.dsm_measured)
        result.dsm_s = result.fine_bit_s[0];

    result.period_base_s = base->period_s;
    for (int bit = 0; bit < 5; ++bit)
        if (base_code.coarse >> bit & 1)
            result.period_base_s -= result.coarse_bit_s[bit];
    for (int bit = 0; bit < 9; ++bit)
        if (base_code.fine >> bit & 1)
            result.period_base_s -= result.fine_bit_s[bit];
    if (base_code.dsm)
        result.period_base_s -= result.dsm_s;

    // step response of the first code step after the base
    const Segment& first_step = schedule.segments[1];
    result.step_label         = first_step.label;
    result.step = fit_step(edges, first_step.start_s, first_step.end_s,
                           divide_tap * result.segments[0].period_s,
                           divide_tap * result.segments[1].period_s,
                           std::numeric_limits<double>::infinity());
    result.step_refused = result.step.worst > step_residual_bound || !result.unsettled.empty();
    return result;
}

}  // namespace fit
