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

double law_reservoir_hz(const Code& code, const CornerScale& scale, const BankDesign& bank)
{
    return law_hz(code, scale, bank) + 8.0 / (scale.r_unit * scale.c_scale * bank.c_res);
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
// Least overlapping bands
// ------------------------------------------------------------------------

BandPair band_pair(int coarse, const CornerScale& scale, const BankDesign& bank)
{
    if (coarse < 0 || coarse > 30)
        throw Error("no band pair starts at coarse " + std::to_string(coarse));
    auto law = [&](int c, int fine) { return law_reservoir_hz(Code{c, fine}, scale, bank); };
    const double upper_width = law(coarse, 0) - law(coarse, fine_end);
    const double lower_width = law(coarse + 1, 0) - law(coarse + 1, fine_end);

    BandPair pair;
    pair.coarse = coarse;
    pair.narrow = lower_width <= upper_width ? coarse + 1 : coarse;
    pair.narrow_top    = Code{pair.narrow, 0};
    pair.narrow_bottom = Code{pair.narrow, fine_end};
    pair.facing = pair.narrow == coarse + 1 ? Code{coarse, fine_end} : Code{coarse + 1, 0};
    pair.law_overlap_pct = overlap_pct(pair, law(pair.narrow, 0), law(pair.narrow, fine_end),
                                       law(pair.facing.coarse, pair.facing.fine));
    return pair;
}

BandPair least_pair(const CornerScale& scale, const BankDesign& bank)
{
    const int high = code_for(800e6, scale, bank).coarse;
    const double c_low = 8.0 / (scale.r_unit * scale.c_scale * 385e6);
    int low = static_cast<int>(std::ceil((c_low - bank.c_fix - fine_end * bank.c_fine) / bank.c_unit - 1e-6));
    low = std::min(low, 31);
    if (low <= high)
        throw Error("no two adjacent bands between 800 and 385 MHz");

    BandPair least = band_pair(high, scale, bank);
    for (int c = high + 1; c < low; ++c) {
        const BandPair pair = band_pair(c, scale, bank);
        if (pair.law_overlap_pct < least.law_overlap_pct)
            least = pair;
    }
    return least;
}

double overlap_pct(const BandPair& pair, double narrow_top_hz, double narrow_bottom_hz, double facing_hz)
{
    for (const double hz : {narrow_top_hz, narrow_bottom_hz, facing_hz})
        if (!std::isfinite(hz) || !(hz > 0))
            throw Error("a band edge is not a positive frequency");
    const double width = narrow_top_hz - narrow_bottom_hz;
    if (!(width > 0))
        throw Error("the narrower band's fine 0 does not lie above its fine 511");

    // top of the lower band over the bottom of the upper one
    const double overlap = pair.narrow == pair.coarse + 1 ? narrow_top_hz - facing_hz : facing_hz - narrow_bottom_hz;
    return 100.0 * overlap / width;
}

// ------------------------------------------------------------------------
// Supply shift
// ------------------------------------------------------------------------

Shift worst_shift(const std::vector<Shift>& shifts)
{
    if (shifts.empty())
        throw Error("no supply step to take a shift from");
    Shift worst = shifts.front();
    for (const Shift& shift : shifts) {
        if (!std::isfinite(shift.pct))
            throw Error("the shift of " + shift.name + " is not a number");
        if (std::fabs(shift.pct) > std::fabs(worst.pct))
            worst = shift;
    }
    return worst;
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

double zero_from_one_rate(const RatePoint& point, double relative_slope_a)
{
    if (!std::isfinite(point.rate_hz) || !std::isfinite(point.current_a) || !(point.rate_hz > 0))
        throw Error("a rate or current is not a finite number");
    if (!std::isfinite(relative_slope_a) || relative_slope_a == 0)
        throw Error("the run's slope is not a finite, non-zero current");

    const double offset = point.current_a / relative_slope_a;
    if (!(std::fabs(offset) <= one_rate_reach))
        throw Error("the read lies " + number(100 * offset) + "% from its zero, beyond the "
                    + number(100 * one_rate_reach) + "% over which the slope is taken as a line");
    return point.rate_hz / (1.0 + offset);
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
    auto add = [&](const std::string& name, Code code, double supply) {
        Point point;
        point.name        = name;
        point.code        = code;
        point.supply      = supply;
        point.expected_hz = law_hz(code, scale, bank);
        plan.points.push_back(point);
        return plan.points.size() - 1;
    };
    const std::size_t slope_point = add("800", top, 1.0);
    std::vector<std::size_t> family;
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

    // the 400 MHz code and the least pair's edges, nearest first
    std::vector<std::size_t> low_points;
    if (!rule.sample)
        low_points.push_back(add("400", code_for(400e6, scale, bank), 1.0));
    const BandPair least = least_pair(scale, bank);
    low_points.push_back(add("edge_narrow_top", least.narrow_top, 1.0));
    low_points.push_back(add("edge_narrow_bottom", least.narrow_bottom, 1.0));
    low_points.push_back(add("edge_facing", least.facing, 1.0));
    double previous_hz = plan.points[family.back()].expected_hz;
    for (auto next = low_points.begin(); next != low_points.end(); ++next) {
        auto nearest = std::min_element(next, low_points.end(), [&](std::size_t a, std::size_t b) {
            return std::fabs(std::log(plan.points[a].expected_hz / previous_hz))
                   < std::fabs(std::log(plan.points[b].expected_hz / previous_hz));
        });
        std::iter_swap(next, nearest);
        previous_hz = plan.points[*next].expected_hz;
    }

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
    // The 800 MHz code's two rates give the run's slope. Every other point
    // is read once near its expected rate, so codes of one band follow each
    // other near their zeros and a code change settles in a few periods. A
    // two-rate plan reads every point on both sides, each starting on the
    // side where the one before ended.
    std::vector<std::pair<std::size_t, int>> order = {{slope_point, 1}, {slope_point, -1}};
    std::vector<std::size_t> rest = family;
    rest.insert(rest.end(), low_points.begin(), low_points.end());
    rest.insert(rest.end(), supplies.begin(), supplies.end());
    int side = -1;
    for (const std::size_t p : rest) {
        if (rule.two_rates) {
            order.emplace_back(p, side);
            order.emplace_back(p, -side);
            side = -side;
        } else {
            order.emplace_back(p, 0);
        }
    }

    // Settling before each window
    // A supply step, a rate change over 10%, and a change of band or of the
    // offset from the expected rate each settle in full, a code change in a
    // band at the same offset in code_s.
    double t = rule.clock_start_s;
    const Segment* before = nullptr;
    for (const auto& [p, offset] : order) {
        const Point& point = plan.points[p];
        const double rate = point.expected_hz / 8.0 * (1.0 + offset * rule.spread);
        double settle = rule.first_s;
        if (before != nullptr) {
            const Point& last = plan.points[before->point];
            settle = rule.code_s;
            if (point.code.coarse != last.code.coarse || offset != before->offset)
                settle = rule.rate_s;
            if (std::fabs(rate / before->tap_hz - 1.0) > 0.1)
                settle = 1.5 * rule.rate_s;
            if (point.supply != last.supply)
                settle = std::max(settle, rule.supply_s);
            if (point.name == "800")
                settle = std::max(settle, rule.rate_s);
        }
        Segment segment;
        segment.point   = p;
        segment.offset  = offset;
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

std::size_t segment_at(const Plan& plan, std::size_t point, int offset)
{
    for (std::size_t k = 0; k < plan.segments.size(); ++k)
        if (plan.segments[k].point == point && plan.segments[k].offset == offset)
            return k;
    return std::string::npos;
}

std::size_t point_named(const Plan& plan, const std::string& name)
{
    for (std::size_t p = 0; p < plan.points.size(); ++p)
        if (plan.points[p].name == name)
            return p;
    return std::string::npos;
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
        file << "segment " << segment.point << ' ' << segment.offset << ' ' << number(segment.tap_hz) << ' ' << segment.periods << ' '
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
            ok = static_cast<bool>(fields >> segment.point >> segment.offset >> segment.tap_hz
                                   >> segment.periods >> segment.start_s >> segment.end_s);
            if (ok && (segment.offset < -1 || segment.offset > 1))
                throw Error(where + "offset must be -1, 0 or 1");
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
    // each point at both offsets or at its own rate alone
    for (std::size_t p = 0; p < plan.points.size(); ++p) {
        int count[3] = {0, 0, 0};
        for (const std::size_t k : segments_of(plan, p))
            ++count[plan.segments[k].offset + 1];
        const bool pair = count[0] == 1 && count[1] == 0 && count[2] == 1;
        const bool one  = count[0] == 0 && count[1] == 1 && count[2] == 0;
        if (!pair && !one)
            throw Error(path + ": point " + plan.points[p].name + " needs one read at each side or one at its own rate");
    }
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
    if (point.compare(0, 5, "edge_") == 0)
        return 2e-4;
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

Settled settle_one_rate(const Window& window, double relative_slope_a, double limit)
{
    const double zero = zero_from_one_rate({window.rate_hz, window.current_a}, relative_slope_a);

    Settled settled;
    settled.hz    = 8.0 * zero;
    settled.drift = std::fabs(window.drift_a / relative_slope_a);
    if (!(settled.drift <= limit))
        throw Error("window halves differ by " + number(settled.drift) + " of the frequency, over the "
                    + number(limit) + " allowed");
    settled.m1_a        = window.m1_a;
    settled.reservoir_v = window.reservoir_v;
    return settled;
}

}  // namespace meas
