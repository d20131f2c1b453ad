// ------------------------------------------------------------------------
// core.cpp  Settled frequencies of the switched-capacitor core
// ------------------------------------------------------------------------

#include "core.h"

#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

constexpr double edge_s        = 30e-12;
constexpr double supply_ramp_s = 50e-9;
constexpr double supply_step_s = 5e-9;

// Codes and supply steps are launched 150 ps after the falling clock edge,
// as the code register does, so they stay out of the window that ends on
// that edge of tap8.
constexpr double launch_s = 150e-12;
constexpr int    fine_floor    = 100;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

int bit(int value, int k)
{
    return (value >> k) & 1;
}

}  // namespace

// ------------------------------------------------------------------------
// Design law
// ------------------------------------------------------------------------

double sub_bank(const Code& code, const BankDesign& bank)
{
    return bank.c_fix + code.coarse * bank.c_unit + code.fine * bank.c_fine;
}

double law_hz(const Code& code, const CornerScale& scale, const BankDesign& bank)
{
    return 8.0 / (scale.r_unit * scale.c_scale * sub_bank(code, bank));
}

Code code_for(double hz, const CornerScale& scale, const BankDesign& bank)
{
    if (!(scale.r_unit > 0) || !(scale.c_scale > 0) || !(hz > 0))
        throw Error("corner scale needs a positive R_u and C scale");

    const double c_sub = 8.0 / (scale.r_unit * scale.c_scale * hz);
    Code code;
    code.coarse = static_cast<int>(std::floor((c_sub - bank.c_fix - fine_floor * bank.c_fine) / bank.c_unit));
    code.coarse = std::clamp(code.coarse, 0, 31);
    code.fine = static_cast<int>(std::lround((c_sub - bank.c_fix - code.coarse * bank.c_unit) / bank.c_fine));
    if (code.fine < 16 || code.fine > 495)
        throw Error("the code for " + number(hz) + " Hz lies outside the fine range of its band");
    return code;
}

double fine_step_design(const Code& code, const BankDesign& bank)
{
    return bank.c_fine / sub_bank(code, bank);
}

double fine_step_plan(double hz, const Code& code, const CornerScale& scale, const BankDesign& bank)
{
    const double c = scale.c_scale;
    return (bank.c_fine / sub_bank(code, bank)) * (1.0 - 8.0 / (hz * scale.r_unit * c * bank.c_res));
}

// ------------------------------------------------------------------------
// Zero of the error current
// ------------------------------------------------------------------------

double zero_rate(const RatePoint& first, const RatePoint& second, int slope_sign)
{
    for (const RatePoint* p : {&first, &second})
        if (!std::isfinite(p->rate_hz) || !std::isfinite(p->current_a) || !(p->rate_hz > 0))
            throw Error("a rate or current is not a finite number");
    if (slope_sign != 1 && slope_sign != -1)
        throw Error("slope sign must be +1 or -1");

    const RatePoint& low  = first.rate_hz < second.rate_hz ? first : second;
    const RatePoint& high = first.rate_hz < second.rate_hz ? second : first;
    if (!(high.rate_hz > low.rate_hz))
        throw Error("the two rates are equal");

    const double slope = (high.current_a - low.current_a) / (high.rate_hz - low.rate_hz);
    if (!(slope * slope_sign > 0))
        throw Error("the error current moves against the rate (wrong comparison sign)");
    if (low.current_a * high.current_a > 0)
        throw Error("the two rates do not hold the zero of the error current");

    return low.rate_hz - low.current_a / slope;
}

// ------------------------------------------------------------------------
// Schedule
// ------------------------------------------------------------------------

Plan core_plan(const CornerScale& scale, const std::vector<std::string>& steps, const PlanRule& rule,
               const BankDesign& bank)
{
    if (!(rule.spread > 0 && rule.spread < 0.2))
        throw Error("rate spread must lie between 0 and 0.2");
    if (rule.window < 2 || rule.window % 2 != 0)
        throw Error("window must be an even number of periods");
    for (const double settle : {rule.first_s, rule.code_s, rule.rate_s, rule.supply_s})
        if (!(settle > 0))
            throw Error("every settling time must be positive");

    Plan plan;
    plan.window = rule.window;

    // Points
    const Code top = code_for(800e6, scale, bank);
    const Code low = code_for(400e6, scale, bank);
    auto add = [&](const std::string& name, Code code, double supply) {
        Point point;
        point.name        = name;
        point.code        = code;
        point.supply      = supply;
        point.expected_hz = law_hz(code, scale, bank);
        plan.points.push_back(point);
        return plan.points.size() - 1;
    };
    std::vector<std::size_t> family;
    family.push_back(add("800", top, 1.0));
    family.push_back(add("minus16", Code{top.coarse, top.fine - 16}, 1.0));
    family.push_back(add("plus16", Code{top.coarse, top.fine + 16}, 1.0));

    // carry pairs, the nearer pair and the nearer code first
    int pairs[2][2] = {{127, 128}, {255, 256}};
    if (std::abs(top.fine - 255) < std::abs(top.fine - 128))
        std::swap(pairs[0], pairs[1]);
    for (auto& pair : pairs) {
        if (std::abs(top.fine - pair[1]) < std::abs(top.fine - pair[0]))
            std::swap(pair[0], pair[1]);
        for (const int fine : pair)
            family.push_back(add("fine" + std::to_string(fine), Code{top.coarse, fine}, 1.0));
    }
    const std::size_t bottom = add("400", low, 1.0);
    std::vector<std::size_t> supplies;
    for (const std::string& step : steps) {
        if (step == "up")
            supplies.push_back(add("supply_up", top, 1.05));
        else if (step == "down")
            supplies.push_back(add("supply_down", top, 0.95));
        else
            throw Error("supply step '" + step + "' is neither up nor down");
    }

    // Order of reads
    // Codes of one side follow each other at the same offset from their
    // own zero, so the mean current and the reservoir hardly move and a
    // code change settles in a few periods. Side changes, the 400 MHz code
    // and supply steps settle in full.
    std::vector<std::pair<std::size_t, int>> order;
    for (const std::size_t p : family)
        order.emplace_back(p, 1);
    order.emplace_back(bottom, 1);
    order.emplace_back(bottom, -1);
    for (auto p = family.rbegin(); p != family.rend(); ++p)
        order.emplace_back(*p, -1);
    int side = -1;
    for (const std::size_t p : supplies) {
        order.emplace_back(p, side);
        order.emplace_back(p, -side);
        side = -side;
    }

    double t = rule.clock_start_s;
    const Segment* before = nullptr;
    for (const auto& [p, sign] : order) {
        const Point& point = plan.points[p];
        const double rate = point.expected_hz / 8.0 * (1.0 + sign * rule.spread);
        double settle = rule.first_s;
        if (before != nullptr) {
            const Point& last = plan.points[before->point];
            const bool same_side = (rate > point.expected_hz / 8.0) == (before->tap_hz > last.expected_hz / 8.0);
            if (point.supply != last.supply)
                settle = rule.supply_s;
            else if (std::fabs(rate / before->tap_hz - 1.0) > 0.1)
                settle = 1.5 * rule.rate_s;
            else if (!same_side)
                settle = rule.rate_s;
            else
                settle = rule.code_s;
            if (point.name == "800")
                settle = std::max(settle, rule.rate_s);
        }
        Segment segment;
        segment.point   = p;
        segment.tap_hz  = rate;
        segment.periods = static_cast<int>(std::ceil(settle * rate)) + rule.window;
        segment.start_s = t;
        segment.end_s   = t + segment.periods / rate;
        plan.segments.push_back(segment);
        before = &plan.segments.back();
        t = segment.end_s;
    }
    plan.stop_s = t + 0.25 / plan.segments.back().tap_hz;
    return plan;
}

std::vector<std::size_t> segments_of(const Plan& plan, std::size_t point)
{
    std::vector<std::size_t> found;
    for (std::size_t k = 0; k < plan.segments.size(); ++k)
        if (plan.segments[k].point == point)
            found.push_back(k);
    return found;
}

void write_schedule(const std::string& path, const Plan& plan)
{
    std::ofstream file(path);
    if (!file)
        throw Error(path + ": cannot write");
    file << "window " << plan.window << "\n";
    file << "stop " << number(plan.stop_s) << "\n";
    for (const Point& point : plan.points)
        file << "point " << point.name << ' ' << point.code.coarse << ' ' << point.code.fine << ' '
             << number(point.supply) << ' ' << number(point.expected_hz) << "\n";
    for (const Segment& segment : plan.segments)
        file << "segment " << segment.point << ' ' << number(segment.tap_hz) << ' ' << segment.periods << ' '
             << number(segment.start_s) << ' ' << number(segment.end_s) << "\n";
    file.close();
    if (!file)
        throw Error(path + ": write failed");
}

Plan read_schedule(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    Plan plan;
    plan.window = 0;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";
        std::istringstream fields(line);
        std::string kind;
        fields >> kind;
        bool ok = true;
        if (kind == "window") {
            ok = static_cast<bool>(fields >> plan.window);
        } else if (kind == "stop") {
            ok = static_cast<bool>(fields >> plan.stop_s);
        } else if (kind == "point") {
            Point point;
            ok = static_cast<bool>(fields >> point.name >> point.code.coarse >> point.code.fine >> point.supply
                                   >> point.expected_hz);
            plan.points.push_back(point);
        } else if (kind == "segment") {
            Segment segment;
            ok = static_cast<bool>(fields >> segment.point >> segment.tap_hz >> segment.periods
                                   >> segment.start_s >> segment.end_s);
            if (ok && segment.point >= plan.points.size())
                throw Error(where + "segment of an unknown point");
            if (ok && !(segment.end_s > segment.start_s && segment.tap_hz > 0 && segment.periods > 0))
                throw Error(where + "segment is empty");
            plan.segments.push_back(segment);
        } else {
            throw Error(where + "unknown line '" + line + "'");
        }
        std::string rest;
        if (!ok || (fields >> rest))
            throw Error(where + "garbled line '" + line + "'");
    }
    if (plan.window < 2 || plan.points.empty())
        throw Error(path + ": incomplete schedule");
    for (std::size_t p = 0; p < plan.points.size(); ++p)
        if (segments_of(plan, p).size() != 2)
            throw Error(path + ": point " + plan.points[p].name + " needs exactly two segments");
    for (std::size_t k = 1; k < plan.segments.size(); ++k)
        if (plan.segments[k].start_s < plan.segments[k - 1].end_s)
            throw Error(path + ": segments overlap");
    return plan;
}

// ------------------------------------------------------------------------
// Sources
// ------------------------------------------------------------------------

namespace {

class Pwl {
public:
    explicit Pwl(std::string head) : head_(std::move(head)) {}

    void add(double t, double v)
    {
        if (!points_.empty() && t <= points_.back().first)
            t = points_.back().first + 1e-15;
        points_.emplace_back(t, v);
    }

    // Move to v over ramp from t, if the level changes
    void move(double t, double v, double ramp)
    {
        if (v == level_)
            return;
        add(t, level_);
        add(t + ramp, v);
        level_ = v;
    }

    std::string text() const
    {
        std::string out = head_ + " pwl(";
        for (std::size_t k = 0; k < points_.size(); ++k) {
            if (k > 0 && k % 4 == 0)
                out += "\n+";
            out += ' ' + number(points_[k].first) + ' ' + number(points_[k].second);
        }
        return out + ")\n";
    }

private:
    std::string                            head_;
    std::vector<std::pair<double, double>> points_{{0.0, 0.0}};
    double                                 level_ = 0;
};

}  // namespace

std::string pwl_sources(const Plan& plan, double vdd)
{
    Pwl supply("vdd vdd 0");
    Pwl clock("vclk clks 0");
    std::vector<Pwl> coarse;
    std::vector<Pwl> fine;
    for (int k = 4; k >= 0; --k)
        coarse.emplace_back("vk" + std::to_string(k) + " k" + std::to_string(k) + "s 0");
    for (int k = 8; k >= 0; --k)
        fine.emplace_back("vj" + std::to_string(k) + " j" + std::to_string(k) + "s 0");

    double supply_before = 0;
    for (const Segment& segment : plan.segments) {
        const Point& point = plan.points[segment.point];
        const double level = vdd * point.supply;
        const bool first = supply_before == 0;
        const double at = first ? 0.0 : segment.start_s + launch_s;
        const double ramp = first ? supply_ramp_s : (level != supply_before ? supply_step_s : edge_s);

        supply.move(at, level, ramp);
        for (int k = 4; k >= 0; --k)
            coarse[4 - k].move(at, level * bit(point.code.coarse, k), ramp);
        for (int k = 8; k >= 0; --k)
            fine[8 - k].move(at, level * bit(point.code.fine, k), ramp);
        supply_before = level;

        // Each period starts on a falling edge, which launches the codes.
        const double period = 1.0 / segment.tap_hz;
        for (int k = 0; k < segment.periods; ++k) {
            const double fall = segment.start_s + k * period;
            clock.move(fall, 0.0, edge_s);
            clock.move(fall + period / 2, level, edge_s);
        }
    }
    const Segment& last = plan.segments.back();
    clock.move(last.end_s, 0.0, edge_s);

    std::string out = supply.text() + clock.text();
    for (const Pwl& source : coarse)
        out += source.text();
    for (const Pwl& source : fine)
        out += source.text();
    return out;
}

// ------------------------------------------------------------------------
// Measurement
// ------------------------------------------------------------------------

namespace {

double mean_between(const Trace& trace, double from, double to)
{
    const std::vector<double>& t = trace.time;
    if (t.empty() || from < t.front() || to > t.back() || !(from < to))
        throw Error("averaging window lies outside the record");
    return mean_over(trace, from, to);
}

double interpolate_at(double x, double x0, double y0, double x1, double y1)
{
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

}  // namespace

Window read_window(const Waveform& wave, const CoreSignals& signals, const Segment& segment,
                   double threshold, int periods)
{
    const double period = 1.0 / segment.tap_hz;
    const std::vector<double> falls = edges_between(falling_edges(wave.trace(signals.tap8), threshold),
                                                    segment.end_s - (periods + 0.5) * period,
                                                    segment.end_s + 0.25 * period);
    if (falls.size() != static_cast<std::size_t>(periods + 1))
        throw Error("segment ending at " + number(segment.end_s) + " s has " + std::to_string(falls.size())
                    + " falling tap8 edges in its window, expected " + std::to_string(periods + 1));

    const double from   = falls.front();
    const double middle = falls[periods / 2];
    const double to     = falls.back();
    const Trace error = wave.trace(signals.error);

    Window window;
    window.rate_hz   = periods / (to - from);
    window.current_a = mean_between(error, from, to);
    window.drift_a   = mean_between(error, middle, to) - mean_between(error, from, middle);
    for (const std::string& name : signals.m1)
        window.m1_a.push_back(mean_between(wave.trace(name), from, to));
    for (const std::string& name : signals.reservoir)
        window.reservoir_v.push_back(mean_between(wave.trace(name), from, to));
    return window;
}

double settle_limit(const std::string& point)
{
    if (point == "800" || point.compare(0, 7, "supply_") == 0)
        return 2e-5;
    return 6e-5;
}

Settled settle_point(const Window& first, const Window& second, int slope_sign, double limit)
{
    const double zero = zero_rate({first.rate_hz, first.current_a}, {second.rate_hz, second.current_a}, slope_sign);
    const double slope = (second.current_a - first.current_a) / (second.rate_hz - first.rate_hz);

    Settled settled;
    settled.hz = 8.0 * zero;
    for (const Window* window : {&first, &second}) {
        const double drift = std::fabs(window->drift_a / slope) / zero;
        settled.drift = std::max(settled.drift, drift);
    }
    if (!(settled.drift <= limit))
        throw Error("window halves differ by " + number(settled.drift) + " of the frequency, over the "
                    + number(limit) + " allowed");

    for (std::size_t k = 0; k < first.m1_a.size() && k < second.m1_a.size(); ++k)
        settled.m1_a.push_back(interpolate_at(zero, first.rate_hz, first.m1_a[k], second.rate_hz, second.m1_a[k]));
    for (std::size_t k = 0; k < first.reservoir_v.size() && k < second.reservoir_v.size(); ++k)
        settled.reservoir_v.push_back(
            interpolate_at(zero, first.rate_hz, first.reservoir_v[k], second.rate_hz, second.reservoir_v[k]));
    return settled;
}

}  // namespace meas
