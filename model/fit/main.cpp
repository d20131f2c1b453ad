// ------------------------------------------------------------------------
// main.cpp  suitra_fit command line
// ------------------------------------------------------------------------

#include "dco.h"
#include "detector.h"
#include "edges.h"
#include "fll.h"
#include "params.h"
#include "ring.h"
#include "table.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <utility>

using namespace fit;

namespace {

constexpr int divide_tap = 8;

const char* usage =
    "usage: suitra_fit COMMAND [--option value]...\n"
    "  plan      --predict LOG --vdd V --schedule FILE --sources FILE\n"
    "            [--first-ns N --segment-ns N --supply-ns N --supply-step F --bits LABEL,...]\n"
    "  dco       --schedule FILE --wave FILE --vdd V [--tap SIGNAL --control SIGNAL --tolerance F]\n"
    "            [--window N --unsettled fail|refuse --settle-window N]\n"
    "  control   --wave FILE --osc SIGNAL --vdd V --levels END:VOLTS,... --target HZ\n"
    "  pushing   --wave FILE --osc SIGNAL --vdd V --windows END:STEP,... [--cycles N]\n"
    "  kick-plan --frequency F --count N --charge C\n"
    "  isf       --wave FILE --osc SIGNAL --vdd V --first S --spacing S --count N --charge C\n"
    "            --nodes SIGNAL,... --points N --from S --bias FILE --isf FILE\n"
    "  noise-plan --bias FILE --sources NAME,... --output SIGNAL --input SOURCE\n"
    "  noise     --isf FILE --bias FILE --period S --stages N --white-hz F --spectra PREFIX\n"
    "  fll       --figures FILE,... --units M --output-hz F --temp C --mirror-ratio A [--gamma G]\n"
    "  detector-plan --vdd V --sources FILE --cycles FILE\n"
    "  detector  --wave FILE --bb SIGNAL --cycles FILE --vdd V\n"
    "  params    --corner NAME --vdd V FIGURES...\n";

struct Arguments {
    std::map<std::string, std::string> options;
    std::vector<std::string>           files;

    std::string text(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw Error("option --" + name + " is missing");
        return found->second;
    }
    std::string text(const std::string& name, const std::string& fallback) const
    {
        const auto found = options.find(name);
        return found == options.end() ? fallback : found->second;
    }
    double number(const std::string& name) const
    {
        const std::string value = text(name);
        char* end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(result))
            throw Error("option --" + name + " is not a number: '" + value + "'");
        return result;
    }
    double number(const std::string& name, double fallback) const
    {
        return options.count(name) ? number(name) : fallback;
    }
};

Arguments parse(int argc, char** argv)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc)
                throw Error("option " + word + " has no value");
            arguments.options[word.substr(2)] = argv[++i];
        } else {
            arguments.files.push_back(word);
        }
    }
    return arguments;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string part;
    while (std::getline(stream, part, separator))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << std::setprecision(8) << value << "\n";
}

std::ofstream open_output(const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw Error("cannot write " + path);
    return file;
}

// ------------------------------------------------------------------------
// DCO
// ------------------------------------------------------------------------

int plan(const Arguments& a)
{
    const Figures predict = read_figures(a.text("predict"));
    const CornerScale scale{figure(predict, "r_unit", a.text("predict")),
                            figure(predict, "c_scale", a.text("predict"))};
    PlanOptions options;
    options.first_s   = a.number("first-ns", options.first_s * 1e9) * 1e-9;
    options.segment_s = a.number("segment-ns", options.segment_s * 1e9) * 1e-9;
    options.supply_s  = a.number("supply-ns", options.supply_s * 1e9) * 1e-9;
    options.bits      = split(a.text("bits", ""), ',');
    options.supply_step = a.number("supply-step", options.supply_step);
    const double vdd  = a.number("vdd");

    const Schedule schedule = plan_schedule(CoreDesign{}, scale, vdd, options);
    std::ofstream table = open_output(a.text("schedule"));
    write_schedule(table, schedule);
    std::ofstream sources = open_output(a.text("sources"));
    write_sources(sources, schedule, vdd);
    const Segment& base = schedule.segments.front();
    print("dco_base_hz", predicted_frequency_hz(CoreDesign{}, scale, base.code));
    print("dco_base_rsel", base.rsel);
    print("dco_stop_s", schedule.segments.back().end_s);
    return 0;
}

int dco(const Arguments& a)
{
    const Schedule schedule = read_schedule(a.text("schedule"));
    const std::string tap     = a.text("tap", "v(tap8)");
    const std::string control = a.text("control", "v(vctl)");
    const Table table         = read_wrdata(a.text("wave"), {tap, control});
    SettleRule rule;
    rule.tolerance     = a.number("tolerance", rule.tolerance);
    rule.window_cycles = static_cast<std::size_t>(a.number("window", static_cast<double>(rule.window_cycles)));
    rule.keep_unsettled = a.text("unsettled", "fail") == "refuse";
    const DcoFit result = fit_dco(schedule, table, tap, control, 0.5 * a.number("vdd"), rule);

    for (const SegmentResult& s : result.segments)
        std::cout << "# segment " << std::left << std::setw(8) << s.label << " period "
                  << std::setprecision(8) << s.period_s << " s, drift " << s.drift_s
                  << " s, control " << s.control_v << " V" << (s.settled ? "" : ", not settled") << "\n";
    if (!result.unsettled.empty())
        std::cout << "# segment " << result.unsettled << " did not settle, so the fit is refused\n";
    if (result.residue_measured) {
        print("fll_residue_per_v", result.residue_per_v);
        print("fll_residue_ppm_per_pct", result.residue_per_v * 0.01 * a.number("vdd") * 1e6);
    }
    print("dco_base_period_s", result.segments.front().period_s);
    print("dco_base_control_v", result.base_control_v);
    print("dco_control_800mhz_v", result.target_control_v);
    if (!result.bits_run)
        return 0;
    print("period_base_s", result.period_base_s);
    for (int bit = 0; bit < 5; ++bit) {
        print("period_coarse_bit" + std::to_string(bit) + "_s", result.coarse_bit_s[bit]);
        if (result.coarse_from_design)
            std::cout << "# coarse bit " << bit << " is C_u / c_f = 240 fine cells (design ratio)\n";
        else if (!result.coarse_measured[bit])
            std::cout << "# coarse bit " << bit << " scaled by its cell count from a measured bit\n";
    }
    for (int bit = 0; bit < 9; ++bit) {
        print("period_fine_bit" + std::to_string(bit) + "_s", result.fine_bit_s[bit]);
        if (!result.fine_measured[bit])
            std::cout << "# fine bit " << bit << " scaled by its cell count from a measured bit\n";
    }
    print("period_dsm_s", result.dsm_s);
    if (!result.dsm_measured)
        std::cout << "# dsm bit taken as one fine cell, fine bit 0\n";
    std::cout << "# FLL step response fitted on the step into segment " << result.step_label << "\n";
    print("fll_delay_s", result.step.delay_s);
    print("fll_jump", result.step.jump);
    print("fll_fast_lag_s", result.step.fast_lag_s);
    print("fll_lag_s", result.step.lag_s);
    print("fll_overshoot", result.step.overshoot);
    print("fll_step_settled", result.step.settled);
    if (std::fabs(result.step.settled - 1.0) > step_residual_bound)
        std::cout << "# the segment ends " << 100.0 * std::fabs(result.step.settled - 1.0)
                  << "% of the step short of its fitted settled value, and so do the bit weights\n";
    print("fll_step_residual", result.step.residual);
    print("fll_step_worst", result.step.worst);
    std::cout << "# step misfit as a fraction of the step, rms and worst tap8 period, bound "
              << step_residual_bound << " on the worst\n";
    print("fll_step_refused", result.step_refused ? 1 : 0);

    // Settling of the same step, over windows of whole tap8 periods
    const Segment& step = schedule.segments[1];
    SettlingRule settling;
    settling.window = static_cast<std::size_t>(a.number("settle-window", static_cast<double>(settling.window)));
    bool settle_read = result.segments[0].settled && result.segments[1].settled;
    if (!settle_read)
        std::cout << "# no settling figure: segment "
                  << (result.segments[0].settled ? result.segments[1].label : result.segments[0].label)
                  << " did not settle\n";
    if (settle_read) {
        try {
            const StepSettling settled =
                settle_step(rising_edges(table.time, table.column(tap), 0.5 * a.number("vdd")),
                            step.start_s, step.end_s, 1.0 / (divide_tap * result.segments[0].period_s),
                            settling);
            std::cout << "# settling of " << step.label << " over windows of " << settling.window
                      << " tap8 periods, band " << settling.band * 1e6 << " ppm, last window's halves "
                      << settled.final_drift * 1e6 << " ppm apart\n";
            print("fll_settle_ns", settled.settle_s * 1e9);
            print("fll_overshoot_pct", 100.0 * settled.overshoot);
        } catch (const Error& error) {
            std::cout << "# no settling figure: " << error.what() << "\n";
            settle_read = false;
        }
    }
    print("fll_settle_refused", settle_read ? 0 : 1);
    return 0;
}

// ------------------------------------------------------------------------
// Ring
// ------------------------------------------------------------------------

int pushing(const Arguments& a)
{
    const std::string osc = a.text("osc");
    const Table table     = read_wrdata(a.text("wave"), {osc});
    const std::vector<double> edges = rising_edges(table.time, table.column(osc), 0.5 * a.number("vdd"));
    std::vector<SupplyWindow> windows;
    for (const std::string& window : split(a.text("windows"), ',')) {
        const std::vector<std::string> parts = split(window, ':');
        if (parts.size() != 2)
            throw Error("window is not END:STEP: '" + window + "'");
        windows.push_back({std::stod(parts[0]), a.number("vdd") * (1.0 + std::stod(parts[1]))});
    }
    const Pushing result = fit_pushing(edges, windows, static_cast<std::size_t>(a.number("cycles", 16)), 2e-4);
    print("ring_frequency_hz", result.frequency_hz);
    print("pushing_open_per_v", result.per_v);
    return 0;
}

// Control at the target frequency, through the levels i - 1 and i around
// it and the nearer third level, as a parabola in frequency
double control_for(const std::vector<double>& volts, const std::vector<double>& frequencies,
                   std::size_t i, double target)
{
    std::size_t first = i - 1;
    if (volts.size() > 2) {
        const bool below = i < 2 || (i + 1 < volts.size() &&
                                     std::fabs(target - frequencies[i + 1]) < std::fabs(target - frequencies[i - 2]));
        first = below ? i - 1 : i - 2;
        if (first + 2 >= volts.size())
            first = volts.size() - 3;
    }
    const std::size_t count = volts.size() > 2 ? 3 : 2;
    double control = 0.0;
    for (std::size_t a = first; a < first + count; ++a) {
        double weight = 1.0;
        for (std::size_t b = first; b < first + count; ++b)
            if (b != a)
                weight *= (target - frequencies[b]) / (frequencies[a] - frequencies[b]);
        control += weight * volts[a];
    }
    return control;
}

// Ring frequency at a ladder of control levels, each read over the whole
// periods before its end, and the control that gives the target. A level
// that is too slow or has not settled in its time is left out, and the
// two levels around the target must both be read.
int control(const Arguments& a)
{
    constexpr std::size_t cycles    = 8;
    constexpr double      tolerance = 5e-4;
    const std::string osc = a.text("osc");
    const Table table     = read_wrdata(a.text("wave"), {osc});
    const std::vector<double> edges = rising_edges(table.time, table.column(osc), 0.5 * a.number("vdd"));
    const double target = a.number("target");

    std::vector<double> volts, frequencies;
    double previous_end = 0.0;
    for (const std::string& level : split(a.text("levels"), ',')) {
        const std::vector<std::string> parts = split(level, ':');
        if (parts.size() != 2)
            throw Error("level is not END:VOLTS: '" + level + "'");
        const double end_s = std::stod(parts[0]);
        const double from  = std::exchange(previous_end, end_s);
        const std::vector<double> inside = edges_between(edges, from, end_s);
        if (inside.size() < 2 * cycles + 1) {
            std::cout << "# control " << parts[1] << " V: fewer than " << 2 * cycles
                      << " periods in its level, left out\n";
            continue;
        }
        const double whole = period_before(edges, end_s, cycles);
        const double late  = period_before(edges, end_s, cycles / 2);
        const double early = 2.0 * whole - late;
        if (std::fabs(late - early) > tolerance * whole) {
            std::cout << "# control " << parts[1] << " V: not settled in its level, left out\n";
            continue;
        }
        volts.push_back(std::stod(parts[1]));
        frequencies.push_back(1.0 / whole);
        std::cout << "# control " << parts[1] << " V: " << std::setprecision(6)
                  << frequencies.back() * 1e-6 << " MHz\n";
    }
    if (volts.size() < 2)
        throw Error("fewer than two control levels were read");
    const double sense = (volts[1] - volts[0]) * (frequencies[1] - frequencies[0]);
    for (std::size_t i = 1; i < volts.size(); ++i)
        if ((volts[i] - volts[i - 1]) * (frequencies[i] - frequencies[i - 1]) * sense <= 0.0)
            throw Error("ring frequency is not monotonic in the control");
    for (std::size_t i = 1; i < volts.size(); ++i) {
        const double low  = std::min(frequencies[i - 1], frequencies[i]);
        const double high = std::max(frequencies[i - 1], frequencies[i]);
        if (target < low || target > high)
            continue;
        print("control_preset_v", control_for(volts, frequencies, i, target));
        print("control_ladder_step_v", std::fabs(volts[i] - volts[i - 1]));
        return 0;
    }
    throw Error("the target " + std::to_string(target * 1e-6) + " MHz lies outside the ladder");
}

// Kicks walk through the cycle in `count` steps, ten periods apart, after
// 50 ns of free running that also gives the bias points. The ring's control
// decoupling still moved the period by 40 ps a cycle at 20 ns.
int kick_plan(const Arguments& a)
{
    constexpr double settle_s      = 50e-9;
    constexpr double periods_apart = 10.0;
    constexpr double kick_width_s  = 10e-12;
    const double period = 1.0 / a.number("frequency");
    const double count  = a.number("count");
    if (period <= 0.0 || count < 2)
        throw Error("kick plan needs a period and at least two kicks");
    const double spacing = (periods_apart + 1.0 / count) * period;
    print("kick_start_s", settle_s);
    print("kick_first_s", settle_s + kick_width_s);
    print("kick_spacing_s", spacing);
    print("kick_peak_a", a.number("charge") / kick_width_s);
    print("bias_from_s", settle_s - 3.0 * period);
    print("isf_stop_s", settle_s + count * spacing + 2.0 * period);
    return 0;
}

int isf(const Arguments& a)
{
    const std::string osc                 = a.text("osc");
    const std::vector<std::string> nodes  = split(a.text("nodes"), ',');
    std::vector<std::string> columns      = nodes;
    columns.push_back(osc);
    const Table table = read_wrdata(a.text("wave"), columns);
    const std::vector<double> edges = rising_edges(table.time, table.column(osc), 0.5 * a.number("vdd"));

    KickTrain train;
    train.first_s   = a.number("first");
    train.spacing_s = a.number("spacing");
    train.count     = static_cast<std::size_t>(a.number("count"));
    train.charge_c  = a.number("charge");
    std::size_t rejected = 0;
    const std::vector<Kick> kicks = fit_kicks(edges, train, &rejected);

    const double from   = a.number("from");
    const double period = period_before(edges, train.first_s, 4);
    const std::vector<BiasPoint> points =
        bias_points(table, edges, nodes, from, static_cast<std::size_t>(a.number("points")));

    std::ofstream isf_file = open_output(a.text("isf"));
    isf_file << "# phase shift_s sensitivity_s_per_c\n" << std::setprecision(10);
    double peak = 0.0;
    for (const Kick& k : kicks) {
        isf_file << k.phase << " " << k.shift_s << " " << k.sensitivity_s_per_c << "\n";
        peak = std::max(peak, std::fabs(k.sensitivity_s_per_c));
    }
    std::ofstream bias_file = open_output(a.text("bias"));
    bias_file << "# phase volts\n" << std::setprecision(10);
    for (const BiasPoint& p : points) {
        bias_file << p.phase;
        for (double v : p.volts)
            bias_file << " " << v;
        bias_file << "\n";
    }
    print("ring_period_s", period);
    print("ring_isf_peak_s_per_c", peak);
    print("ring_kicks_used", static_cast<double>(kicks.size()));
    print("ring_kicks_dropped", static_cast<double>(rejected));
    return 0;
}

std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t minimum)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::vector<double> row;
        double value = 0.0;
        while (words >> value)
            row.push_back(value);
        if (!words.eof() || row.size() < minimum)
            throw Error(path + ": not a row of numbers: " + line);
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + ": no rows");
    return rows;
}

int noise_plan(const Arguments& a)
{
    const std::vector<std::string> sources = split(a.text("sources"), ',');
    const auto rows = read_rows(a.text("bias"), sources.size() + 1);
    std::cout << std::setprecision(8);
    for (std::size_t j = 0; j < rows.size(); ++j) {
        for (std::size_t s = 0; s < sources.size(); ++s)
            std::cout << "alter " << sources[s] << " dc = " << rows[j][s + 1] << "\n";
        char name[32];
        std::snprintf(name, sizeof name, "noise_%02zu.txt", j);
        std::cout << "noise " << a.text("output") << " " << a.text("input") << " dec 1 1e3 1e9\n"
                  << "setplot previous\n"
                  << "wrdata " << name << " onoise_spectrum\n"
                  << "setplot const\n";
    }
    return 0;
}

int noise(const Arguments& a)
{
    std::vector<Kick> kicks;
    for (const auto& row : read_rows(a.text("isf"), 3))
        kicks.push_back({row[0], row[1], row[2]});
    const auto bias = read_rows(a.text("bias"), 1);

    std::vector<NoisePoint> points;
    for (std::size_t j = 0; j < bias.size(); ++j) {
        char name[32];
        std::snprintf(name, sizeof name, "noise_%02zu.txt", j);
        const Table spectrum = read_wrdata(a.text("spectra") + name, {"onoise_spectrum"});
        points.push_back(noise_point(spectrum, bias[j][0], a.number("white-hz")));
    }
    const RingNoise result = combine_noise(kicks, points, a.number("period"),
                                           static_cast<int>(a.number("stages")));
    print("ring_period_jitter_s", result.period_jitter_s);
    print("ring_flicker_corner_hz", result.flicker_corner_hz);
    print("ring_white_dbc_hz_1mhz", result.white_dbc_hz_1mhz);
    return 0;
}

int fll(const Arguments& a)
{
    const std::string source = a.text("figures");
    Figures f;
    for (const std::string& path : split(source, ','))
        for (const auto& entry : read_figures(path))
            f[entry.first] = entry.second;
    const FllNoise result =
        fll_noise(figure(f, "v_r", source), figure(f, "r_unit", source), a.number("mirror-ratio"),
                  static_cast<int>(a.number("units")), a.number("output-hz"), 1e6, a.number("temp"),
                  a.number("gamma", 2.0 / 3.0), figure(f, "i_noise_density", source));
    print("fll_input_current_a", result.input_current_a);
    // The .noise figure carries the mirror and bias as well as R0 and M2,
    // so it is the one the model gets; the paper's expression is printed.
    print("fll_phase_noise_dbc_hz_1mhz", result.measured_dbc_hz);
    print("fll_noise_paper_dbc_hz_1mhz", result.paper_dbc_hz);
    return 0;
}

// ------------------------------------------------------------------------
// Detector
// ------------------------------------------------------------------------

SkewPlan skew_plan()
{
    SkewPlan plan;
    for (double ps : {-20.0, -5.0, -2.0, -1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0, 2.0, 5.0, 20.0})
        plan.skews_s.push_back(ps * 1e-12);
    return plan;
}

int detector_plan(const Arguments& a)
{
    const SkewPlan plan = skew_plan();
    std::ofstream sources = open_output(a.text("sources"));
    write_skew_sources(sources, plan, a.number("vdd"));
    const std::vector<SkewCycle> cycles = skew_cycles(plan);
    std::ofstream table = open_output(a.text("cycles"));
    write_skew_cycles(table, cycles);
    print("bbpfd_stop_s", cycles.back().ref_s + plan.period_s);
    return 0;
}

int detector(const Arguments& a)
{
    const std::string bb = a.text("bb");
    const Table table    = read_wrdata(a.text("wave"), {bb});
    const DetectorFit result =
        fit_detector(table, bb, read_skew_cycles(a.text("cycles")), a.number("vdd"));
    if (!result.high_when_late)
        std::cout << "# bb is high when fb is early\n";
    print("bbpfd_switch_skew_s", result.switch_skew_s);
    print("bbpfd_offset_s", result.offset_s);
    print("bbpfd_regeneration_s", result.regeneration_s);
    print("bbpfd_sigma_s", result.sigma_s);
    return 0;
}

// ------------------------------------------------------------------------
// Parameter file
// ------------------------------------------------------------------------

int params(const Arguments& a)
{
    if (a.files.empty())
        throw Error("no figure files");
    Figures all;
    for (const std::string& path : a.files)
        for (const auto& entry : read_figures(path))
            all[entry.first] = entry.second;
    all["vdd_v"] = a.number("vdd");

    // Design values where the bench measures nothing, each named in the file
    std::vector<std::string> notes;
    auto design = [&](const std::string& name, double value, const std::string& reason) {
        if (all.count(name))
            return;
        all[name] = value;
        notes.push_back(name + " is a design value: " + reason);
    };
    design("ref_hz", 50e6, "the reference frequency");
    for (int m = 1; m <= 4; ++m)
        design("trim_ratio_m" + std::to_string(m) + "_s_per_s", 1.0,
               "R0 = R_u/m and C_SW = m C_sub hold R0 C_SW by construction (not measured)");
    design("fll_start_s", 3e-6, "power-on and FLL settling budget of the start-up sequence");
    design("ref_jitter_s", 1.5e-12, "reference and divider term of the jitter budget (not measured)");
    write_parameters(std::cout, a.text("corner"), all, notes);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    const std::string command = argv[1];
    try {
        const Arguments arguments = parse(argc, argv);
        if (command == "plan")
            return plan(arguments);
        if (command == "dco")
            return dco(arguments);
        if (command == "control")
            return control(arguments);
        if (command == "pushing")
            return pushing(arguments);
        if (command == "kick-plan")
            return kick_plan(arguments);
        if (command == "isf")
            return isf(arguments);
        if (command == "noise-plan")
            return noise_plan(arguments);
        if (command == "noise")
            return noise(arguments);
        if (command == "fll")
            return fll(arguments);
        if (command == "detector-plan")
            return detector_plan(arguments);
        if (command == "detector")
            return detector(arguments);
        if (command == "params")
            return params(arguments);
    } catch (const std::exception& error) {
        std::cerr << "suitra_fit " << command << ": " << error.what() << "\n";
        return 1;
    }
    std::cerr << "suitra_fit: unknown command " << command << "\n" << usage;
    return 2;
}
