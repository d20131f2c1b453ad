// ------------------------------------------------------------------------
// cli.cpp  Command line of suitra_meas
// ------------------------------------------------------------------------

#include "cli.h"

#include "core.h"
#include "dco.h"
#include "lock.h"
#include "loop_gain.h"
#include "measure.h"
#include "waveform.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <ostream>
#include <set>
#include <sstream>
#include <utility>

namespace meas {

namespace {

const char* const usage = R"(usage: suitra_meas COMMAND FILE ARGUMENTS

FILE is an ngspice wrdata table written with wr_singlescale and wr_vecnames
set. A signal is matched by its exact column name, for example v(xdut.fb).
Times are in seconds and levels in volts. Edges are threshold crossings,
interpolated linearly between samples.

period FILE SIGNAL --threshold V [--from S] [--to S]
    edges                      rising edges in the window
    period_ps                  mean period
    freq_mhz                   mean frequency
    period_jitter_ps           rms deviation of the periods from their mean.
                               In a noiseless run this is deterministic
                               jitter, never random jitter.

lock FILE --ref NAME --fb NAME --osc NAME --bb NAME --n N --threshold V
          --codes CODES [--fb_threshold V] [--from S] [--band_ps B]
          [--run_limit R]
          [--window_ps W] [--resolution_ps R] [--csv OUT]
    cycles                     reference cycles measured
    tracking_cycles            cycles whose bb the tracking gear took
    lock_cycles                cycles held in lock at the end of the record
    phase_error_mean_ps        mean phase error over the lock cycles
    phase_error_spread_ps      rms deviation from that mean
    frequency_error_ppm        DCO frequency error from the phase slope
    transistor_cycles          cycles from the first one with N osc edges,
                               |e| <= W, bb of the sign of e and a code step
                               against bb (only with --window_ps)
    phase_error_first_ps       e of the first cycle
    phase_error_last_ps        e of the last cycle

    fb crosses --fb_threshold where given, for example a behavioural phase
    signal that rises through 0. Each reference rising edge after the first
    fb rising edge and after --from is a cycle. Its phase error e is t_fb - t_ref for the nearest fb
    rising edge, so a positive e means fb is late. The osc rising edges are
    counted from the previous fb edge to that one. bb is read at the next
    falling reference edge, and must be high when e > R (5 ps by default)
    and low when e < -R. CODES is the logic recorder's table (time_s,
    tracking, word_lsb, one row after each rising reference edge). A cycle's
    code step is the change of the word up to the next cycle's row, and it
    must be negative when bb is high.

    A cycle is held in lock when every cycle from it to the end of the record
    tracks, counts N and ends a bb run of at most R cycles (16 by default),
    every phase error of that tail lies within B ps (20 by default) of the
    tail's mean, and the phase slope is under 10 ppm over the last 64 cycles,
    or under 60 ppm over a tail shorter than 64 cycles. The mean, spread and
    frequency error are printed only when there is a lock. The CSV holds
    cycle, time, phase error, count, bb, tracking and code step.

cycles CSV --n N [--from S] [--band_ps B] [--run_limit R] [--window_ps W]
           [--resolution_ps R]
    The figures of lock from a cycle table with the columns that lock's
    CSV holds, for a run that writes cycles rather than waveforms (the
    model). A code step of 0 counts as none.

compare --model CSV --transistor CSV --cycles K
    model_error_pct            rms difference of the two phase errors over
                               the first K cycles, in percent of the
                               transistor run's first phase error

    Both tables have a phase_error_ps column whose first row is the first
    comparison after the phase step.

power FILE --current NAME --vdd V --from S --to S
    power_mw                   mean of -I*V by the trapezoid rule

freqs FILE SIGNAL --threshold V --windows T0,T1,...
    freq_mhz_K                 mean frequency between TK and TK+1

dco FILE --window NAME:END:SUPPLY[,...] [--periods P] [--start NAME]
    [--tolerance X]
    f_NAME_mhz                 8 times the tap8 rate over the window
    drift_NAME                 |first half's frequency / second half's - 1|
    vctl_NAME_v                mean of v(vctl) over the window
    start_us                   start, from the window named by --start

    FILE holds v(tap8) and v(vctl). A window is the last P whole tap8
    periods (4 by default, even) between rising edges before END (s), with
    edges at half of SUPPLY (V). The start is the last rising edge of the
    last pair of periods before that window off its frequency by more than
    X (1e-3 by default), counted from time 0.

steplag FILE SIGNAL --threshold V --low T0,T1 --launch S --high T2,T3
    period_low_ps              settled period in the low window
    period_high_ps             settled period in the high window
    step_at_ns                 first falling edge after S, which launches
                               the code
    step_lag_ns                phase lost against an instant step at
                               step_at, over the frequency step: the delay
                               of a first-order response that loses the
                               same phase

    Falling edges are fitted by a line in each window, and every edge from
    the low window to the high one must be in the record.

core-plan --r-unit OHM --c-scale S --vdd V --steps up,down --first-ns T
          --code-ns T --rate-ns T --supply-ns T --schedule OUT --sources OUT
          [--spread X] [--points corner|sample] [--rates two|one]
    core_stop_s                end of the core bench's transient
    code_NAME_coarse, code_NAME_fine   codes of 800, 400 and the edges
    overlap_pair_coarse        upper band of the least overlapping pair
    overlap_narrow_coarse      its narrower band
    overlap_law_pct            its overlap by the law
    segments                   reads in the schedule

    Codes come from the law 8/(R_u C_sub) at the corner's R_u and
    C scale. The least overlapping pair is taken by the law with the
    reservoir term among the bands from the one holding 800 MHz down to
    the first whose fine end reaches 385 MHz. A corner plan reads the 800
    and 400 MHz codes, 800 -/+ 16 LSB, fine 127, 128, 255 and 256, both edges
    of the pair's narrower band, the facing edge of its neighbour and the
    800 MHz code after each supply step; a sample plan leaves out the 400
    MHz code. The 800 MHz code is read at expected (1 -/+ X), X being 0.03
    by default; with --rates one (the default) every other point is read
    once at its expected rate, with --rates two on both sides as well. Each
    read is held for its settling time plus four whole periods. A code
    change in a band at the same offset takes --code-ns; a change of band or
    of offset --rate-ns (1.5 times that for a rate change over 10%), a
    supply step --supply-ns. OUT of --sources holds PWL sources of the
    supply (vdd), the clock (vclk at clks) and the code bits (vk4..vk0 at
    k4s..k0s, vj8..vj0 at j8s..j0s), every level following the supply.

core FILE --schedule S --vdd V --r-unit OHM --c-scale S --replica L:R,L:R
    f_800_mhz, f_400_mhz       settled frequencies of the law's codes
                               (f_400 where the schedule holds it)
    slope_a_per_hz             slope of the error current on the tap8 rate
                               at the 800 MHz code
    beta, beta_design          fine step from 800 -/+ 16 LSB and c_f/C_sub
    fine_step_error_pct        |beta/beta_design - 1|
    beta_plan                  c_f/C_sub times the reservoir factor
    fine_step_error_plan_pct   |beta/beta_plan - 1|
    carry_127_lsb              (f127/f128 - 1)/beta, likewise carry_255_lsb
    f_edge_NAME_mhz            settled edges of the least overlapping pair
    overlap_min_pct            overlap from the three edges, as a share of
                               the narrower band
    supply_STEP_shift_pct      signed settled shift after each supply step
    supply_shift_pct           the largest magnitude of these, and
                               supply_shift_signed_pct its signed value
    supply_residue_ppm_per_pct worst settled shift per 1% of supply
    settle_drift_max           worst window-half difference, fraction of f
    bank_length_uK_um          rppd length of unit K's bank resistor

    FILE holds v(tap8), i(vmeas) (current into err_n) and, for units 0 and
    1, @n.xdut.xuK.xm1.nsg13_lv_nmos[ids] and v(xdut.xuK.s). A window is the
    last four falling-edge periods of a segment. A point read at two rates
    settles at 8 times the rate where its error current crosses zero,
    interpolated between its two windows, which must lie on either side and
    fall with the rate. A point read at one rate takes its zero from the
    line K (rate/zero - 1) through its current, K being the 800 MHz code's
    slope times its zero, and fails beyond 5% from it. Halves that differ by more than 2e-5 of f
    (the 800 MHz code and its supply steps), 2e-4 (the band edges) or 6e-5
    (the other codes) fail the run. The bank resistor is V_S/I_M1 at the
    zero, and its length comes from two rppd replicas (length in um,
    resistance in ohm); units 2 and 3 take the mean of units 0 and 1.

core-noise LOG --output-hz F [--offset-hz F] [--draw X] [--sample yes|no]
    fll_noise_mM_dbc_hz        FLL term for each m in LOG
    r_u0_draw                  drawn R_u of unit 0, with --draw

    LOG holds i_noise_density_mM (A^2/Hz at the offset) and i_compared_mM
    (A). L is 10 log10(f^2 S_i / (2 I^2 offset^2)). With --draw, LOG's
    r_u0_draw_mM must equal X (the transient's reading) at every m, and in
    a sample X must differ from the nominal models' 1. A sample needs --draw.

loop-gain FILE --db NAME --phase NAME --tap8-hz F [--fit-max-hz F]
          [--zeros Z] [--poles P] [--max-error X]
    crossover_mhz              first fall of |L| through 0 dB
    phase_margin_deg           180 degrees plus the phase there
    hold_deg                   phase of the tap8 hold there, half a period
    phase_margin_hold_deg      the margin less the hold
    gain_margin_db             -|L| where the phase with the hold is -180
    zero_K_mhz, pole_K_mhz     roots of the fit below --fit-max-hz (20 MHz by
                               default), positive in the left half plane;
                               a complex pair adds zero_K_q or pole_K_q
    fit_error_pct              rms of |fit/data - 1|

    FILE holds the loop gain in dB and degrees against frequency. s L(s) is
    fitted as a ratio of polynomials of degrees Z (2) and P (3), and a fit
    whose error exceeds X (0.05) fails the run.

ring-gain FILE SIGNAL --threshold V --levels END:VOLTS,... --target-hz F
          [--periods P]
    level_K_mhz                settled frequency of level K
    control_v                  control for the target, interpolated
    kvco_per_v                 (df/dv)/f at the target

    A level's frequency is the mean of its last P (8) rising-edge periods
    before END. A level whose halves differ by more than 5e-4 is left out
    and prints level_K_settled as 0, and the target must lie between two
    settled levels.

Errors go to stderr with exit status 2, and no figure is printed after one.
)";

using Figures = std::vector<std::pair<std::string, std::string>>;

std::string decimal(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string whole(std::size_t value)
{
    return std::to_string(value);
}

double parse_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(what + ": '" + text + "' is not a number");
    return value;
}

// ------------------------------------------------------------------------
// Arguments
// ------------------------------------------------------------------------

class Arguments {
public:
    Arguments(const std::vector<std::string>& args, std::size_t positionals,
              const std::set<std::string>& known)
    {
        for (std::size_t k = 1; k < args.size(); ++k) {
            const std::string& arg = args[k];
            if (arg.compare(0, 2, "--") != 0) {
                positional_.push_back(arg);
                continue;
            }
            const std::string name = arg.substr(2);
            if (known.count(name) == 0)
                throw Error(args[0] + ": unknown option " + arg);
            if (k + 1 == args.size())
                throw Error(args[0] + ": option " + arg + " needs a value");
            if (!options_.emplace(name, args[++k]).second)
                throw Error(args[0] + ": option " + arg + " is given twice");
        }
        if (positional_.size() != positionals)
            throw Error(args[0] + ": expected " + std::to_string(positionals) + " arguments before "
                        "the options, got " + std::to_string(positional_.size()));
    }

    const std::string& positional(std::size_t k) const { return positional_.at(k); }

    bool has(const std::string& name) const { return options_.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        const auto option = options_.find(name);
        if (option == options_.end())
            throw Error("option --" + name + " is required");
        return option->second;
    }

    double number(const std::string& name) const
    {
        return parse_number(text(name), "--" + name);
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

private:
    std::vector<std::string>           positional_;
    std::map<std::string, std::string> options_;
};

Period period_of_signal(const std::string& signal, const std::vector<double>& edges)
{
    try {
        return period_of(edges);
    } catch (const Error& error) {
        throw Error(signal + ": " + error.what());
    }
}

// ------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------

Figures period_command(const Arguments& arguments)
{
    const std::string& path   = arguments.positional(0);
    const std::string& signal = arguments.positional(1);
    const double threshold = arguments.number("threshold");
    const double from      = arguments.number("from", -HUGE_VAL);
    const double to        = arguments.number("to", HUGE_VAL);
    if (!(from < to))
        throw Error("--from must be before --to");

    const Waveform wave = read_wrdata(path, {signal});
    const std::vector<double> edges = rising_edges(wave.trace(signal), threshold);
    const Period period = period_of_signal(signal, edges_between(edges, from, to));

    return {
        {"edges",            whole(period.edges)},
        {"period_ps",        decimal(period.mean * 1e12)},
        {"freq_mhz",         decimal(1e-6 / period.mean)},
        {"period_jitter_ps", decimal(period.jitter * 1e12)},
    };
}

void write_csv(const std::string& path, const std::vector<Cycle>& cycles)
{
    std::ofstream file(path);
    if (!file)
        throw Error(path + ": cannot write");

    file << "cycle,time_s,phase_error_ps,count,bb,tracking,code_step_lsb\n";
    char line[160];
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        const Cycle& cycle = cycles[k];
        std::snprintf(line, sizeof line, "%zu,%.9e,%.3f,%d,%d,%d,%.6f\n", k, cycle.time,
                      cycle.phase_error * 1e12, cycle.count, cycle.bb ? 1 : 0,
                      cycle.tracking ? 1 : 0, std::isfinite(cycle.code_step) ? cycle.code_step : 0.0);
        file << line;
    }
    file.close();
    if (!file)
        throw Error(path + ": write failed");
}

int whole_number(const std::string& name, double value, double low)
{
    if (value < low || value > 1e6 || value != std::floor(value))
        throw Error("--" + name + " must be a whole number from " + decimal(low));
    return static_cast<int>(value);
}

Figures lock_figures(const std::vector<Cycle>& cycles, const Arguments& arguments, int n)
{
    LockRule lock_rule;
    lock_rule.n         = n;
    lock_rule.band      = arguments.number("band_ps", 20.0) * 1e-12;
    lock_rule.run_limit = whole_number("run_limit", arguments.number("run_limit", 16), 1);
    TransistorRule transistor_rule;
    transistor_rule.n          = n;
    transistor_rule.resolution = arguments.number("resolution_ps", 5.0) * 1e-12;
    transistor_rule.window     = arguments.number("window_ps", 0.0) * 1e-12;
    if (!(lock_rule.band > 0) || transistor_rule.resolution < 0 || transistor_rule.window < 0)
        throw Error("--band_ps must be positive, --window_ps and --resolution_ps not negative");

    const Lock lock = held_in_lock(cycles, lock_rule);
    const std::size_t tracking = static_cast<std::size_t>(
        std::count_if(cycles.begin(), cycles.end(), [](const Cycle& c) { return c.tracking; }));
    Figures figures = {
        {"cycles",          whole(cycles.size())},
        {"tracking_cycles", whole(tracking)},
        {"lock_cycles",     whole(lock.cycles)},
    };
    if (lock.cycles > 0) {
        figures.emplace_back("phase_error_mean_ps",   decimal(lock.mean * 1e12));
        figures.emplace_back("phase_error_spread_ps", decimal(lock.spread * 1e12));
        figures.emplace_back("frequency_error_ppm",   decimal(-lock.slope * 1e6));
    }
    if (arguments.has("window_ps"))
        figures.emplace_back("transistor_cycles", whole(transistor_cycles(cycles, transistor_rule)));
    figures.emplace_back("phase_error_first_ps", decimal(cycles.front().phase_error * 1e12));
    figures.emplace_back("phase_error_last_ps",  decimal(cycles.back().phase_error * 1e12));
    return figures;
}

Figures lock_command(const Arguments& arguments)
{
    const std::string& path = arguments.positional(0);
    const std::string& ref  = arguments.text("ref");
    const std::string& fb   = arguments.text("fb");
    const std::string& osc  = arguments.text("osc");
    const std::string& bb   = arguments.text("bb");
    const double threshold  = arguments.number("threshold");
    const double fb_level   = arguments.number("fb_threshold", threshold);
    const double from       = arguments.number("from", -HUGE_VAL);
    const int n             = whole_number("n", arguments.number("n"), 1);

    const std::vector<CodeRecord> records = read_codes(arguments.text("codes"));
    const Waveform wave = read_wrdata(path, {ref, fb, osc, bb});
    const Trace ref_trace = wave.trace(ref);
    LockEdges edges;
    edges.ref_rise = rising_edges(ref_trace, threshold);
    edges.ref_fall = falling_edges(ref_trace, threshold);
    edges.fb_rise  = rising_edges(wave.trace(fb), fb_level);
    edges.osc_rise = rising_edges(wave.trace(osc), threshold);

    std::vector<Cycle> cycles = reference_cycles(edges, wave.trace(bb), threshold);
    cycles.erase(cycles.begin(),
                 std::find_if(cycles.begin(), cycles.end(), [from](const Cycle& c) { return c.time >= from; }));
    if (cycles.empty())
        throw Error(path + ": no reference cycle to measure (" + whole(edges.ref_rise.size())
                    + " rising edges of " + ref + ", " + whole(edges.fb_rise.size())
                    + " of " + fb + ")");
    attach_codes(cycles, records);
    if (arguments.has("csv"))
        write_csv(arguments.text("csv"), cycles);
    return lock_figures(cycles, arguments, n);
}

Figures cycles_command(const Arguments& arguments)
{
    const std::string& path = arguments.positional(0);
    const double from = arguments.number("from", -HUGE_VAL);
    const int n = whole_number("n", arguments.number("n"), 1);
    std::vector<Cycle> cycles = read_cycles(path);
    cycles.erase(cycles.begin(),
                 std::find_if(cycles.begin(), cycles.end(), [from](const Cycle& c) { return c.time >= from; }));
    if (cycles.empty())
        throw Error(path + ": no cycle after --from");
    for (Cycle& cycle : cycles)
        if (cycle.code_step == 0)
            cycle.code_step = std::nan("");
    return lock_figures(cycles, arguments, n);
}

Figures compare_command(const Arguments& arguments)
{
    const int cycles = whole_number("cycles", arguments.number("cycles"), 2);
    const std::vector<double> model      = read_phase_errors(arguments.text("model"));
    const std::vector<double> transistor = read_phase_errors(arguments.text("transistor"));
    const double error = step_response_error(model, transistor, static_cast<std::size_t>(cycles));
    return {{"model_error_pct", decimal(error)}};
}

Figures power_command(const Arguments& arguments)
{
    const std::string& path    = arguments.positional(0);
    const std::string& current = arguments.text("current");
    const double vdd  = arguments.number("vdd");
    const double from = arguments.number("from");
    const double to   = arguments.number("to");

    const Waveform wave = read_wrdata(path, {current});
    const double power = mean_power(wave.trace(current), vdd, from, to);

    return {{"power_mw", decimal(power * 1e3)}};
}

std::vector<double> parse_windows(const std::string& text)
{
    std::vector<double> times;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        times.push_back(parse_number(text.substr(start, comma - start), "--windows"));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    if (times.size() < 2)
        throw Error("--windows needs at least two times");
    for (std::size_t k = 1; k < times.size(); ++k)
        if (!(times[k - 1] < times[k]))
            throw Error("--windows must be in increasing order");
    return times;
}

Figures freqs_command(const Arguments& arguments)
{
    const std::string& path   = arguments.positional(0);
    const std::string& signal = arguments.positional(1);
    const double threshold = arguments.number("threshold");
    const std::vector<double> windows = parse_windows(arguments.text("windows"));

    const Waveform wave = read_wrdata(path, {signal});
    const std::vector<double> edges = rising_edges(wave.trace(signal), threshold);

    Figures figures;
    for (std::size_t k = 0; k + 1 < windows.size(); ++k) {
        const std::string name = "freq_mhz_" + std::to_string(k);
        const Period period = period_of_signal(signal + " (" + name + ")",
                                               edges_between(edges, windows[k], windows[k + 1]));
        figures.emplace_back(name, decimal(1e-6 / period.mean));
    }
    return figures;
}

std::vector<std::string> split_list(const std::string& text);

Figures loop_gain_command(const Arguments& arguments)
{
    const std::vector<LoopPoint> points =
        read_loop_gain(arguments.positional(0), arguments.text("db"), arguments.text("phase"));
    const Margins margins = loop_margins(points, arguments.number("tap8-hz"));
    const RationalFit fit = fit_loop_gain(points, arguments.number("fit-max-hz", 20e6),
                                          whole_number("zeros", arguments.number("zeros", 2), 0),
                                          whole_number("poles", arguments.number("poles", 3), 1));
    const double max_error = arguments.number("max-error", 0.05);
    if (!(fit.error <= max_error))
        throw Error("the loop-gain fit misses the data by " + decimal(100.0 * fit.error) + "% rms");

    Figures figures = {
        {"crossover_mhz",         decimal(margins.crossover_hz * 1e-6)},
        {"phase_margin_deg",      decimal(margins.phase_margin_deg)},
        {"hold_deg",              decimal(margins.hold_deg)},
        {"phase_margin_hold_deg", decimal(margins.phase_margin_hold_deg)},
        {"gain_margin_db",        decimal(margins.gain_margin_db)},
    };
    const auto add = [&figures](const char* kind, const std::vector<Root>& roots) {
        for (std::size_t k = 0; k < roots.size(); ++k) {
            const std::string name = std::string(kind) + "_" + whole(k + 1);
            figures.emplace_back(name + "_mhz", decimal(roots[k].hz * 1e-6));
            if (roots[k].q != 0.0)
                figures.emplace_back(name + "_q", decimal(roots[k].q));
        }
    };
    add("zero", fit.zeros);
    add("pole", fit.poles);
    figures.emplace_back("fit_error_pct", decimal(100.0 * fit.error));
    return figures;
}

Figures ring_gain_command(const Arguments& arguments)
{
    const std::string& path   = arguments.positional(0);
    const std::string& signal = arguments.positional(1);
    const int periods = whole_number("periods", arguments.number("periods", 8), 2);
    const Waveform wave = read_wrdata(path, {signal});
    const std::vector<double> edges = rising_edges(wave.trace(signal), arguments.number("threshold"));

    Figures figures;
    std::vector<double> volts, hz;
    std::size_t count = 0;
    for (const std::string& level : split_list(arguments.text("levels"))) {
        const std::size_t colon = level.find(':');
        if (colon == std::string::npos)
            throw Error("--levels: '" + level + "' is not END:VOLTS");
        const double end = parse_number(level.substr(0, colon), "--levels");
        std::vector<double> inside;
        for (double edge : edges)
            if (edge < end)
                inside.push_back(edge);
        if (inside.size() < static_cast<std::size_t>(periods) + 1)
            throw Error("fewer than " + whole(periods) + " periods before " + level.substr(0, colon) + " s");
        const std::size_t last = inside.size() - 1;
        const std::size_t half = static_cast<std::size_t>(periods) / 2;
        const double early = (inside[last - half] - inside[last - 2 * half]) / half;
        const double late  = (inside[last] - inside[last - half]) / half;
        const std::string name = "level_" + whole(++count);
        if (std::fabs(late / early - 1.0) > 5e-4) {
            figures.emplace_back(name + "_settled", "0");
            continue;
        }
        volts.push_back(parse_number(level.substr(colon + 1), "--levels"));
        hz.push_back(2.0 * half / (inside[last] - inside[last - 2 * half]));
        figures.emplace_back(name + "_mhz", decimal(hz.back() * 1e-6));
    }
    const RingGain gain = ring_gain(volts, hz, arguments.number("target-hz"));
    figures.emplace_back("control_v", decimal(gain.control_v));
    figures.emplace_back("kvco_per_v", decimal(gain.per_v));
    return figures;
}

std::pair<double, double> parse_window(const std::string& name, const std::string& text)
{
    const std::vector<double> times = parse_windows(text);
    if (times.size() != 2)
        throw Error("--" + name + " takes two times, from and to");
    return {times[0], times[1]};
}

Figures steplag_command(const Arguments& arguments)
{
    const std::string& path   = arguments.positional(0);
    const std::string& signal = arguments.positional(1);
    const double threshold = arguments.number("threshold");
    const double launch    = arguments.number("launch");
    const auto low  = parse_window("low", arguments.text("low"));
    const auto high = parse_window("high", arguments.text("high"));

    const Waveform wave = read_wrdata(path, {signal});
    const std::vector<double> edges = falling_edges(wave.trace(signal), threshold);
    const auto launching = std::upper_bound(edges.begin(), edges.end(), launch);
    if (launching == edges.end())
        throw Error(signal + ": no falling edge after --launch");

    const StepLag lag = step_lag(edges, low.first, low.second, *launching, high.first, high.second);
    return {
        {"period_low_ps",  decimal(lag.period_low * 1e12)},
        {"period_high_ps", decimal(lag.period_high * 1e12)},
        {"step_at_ns",     decimal(*launching * 1e9)},
        {"step_lag_ns",    decimal(lag.lag * 1e9)},
    };
}

// ------------------------------------------------------------------------
// DCO bench
// ------------------------------------------------------------------------

std::vector<DcoWindow> parse_dco_windows(const std::string& text)
{
    std::vector<DcoWindow> windows;
    for (const std::string& item : split_list(text)) {
        const std::size_t first = item.find(':');
        const std::size_t second = first == std::string::npos ? first : item.find(':', first + 1);
        if (second == std::string::npos || first == 0)
            throw Error("--window: '" + item + "' is not NAME:END:SUPPLY");
        DcoWindow window;
        window.name      = item.substr(0, first);
        window.end_s     = parse_number(item.substr(first + 1, second - first - 1), "--window end");
        window.threshold = 0.5 * parse_number(item.substr(second + 1), "--window supply");
        if (!(window.end_s > 0) || !(window.threshold > 0))
            throw Error("--window: '" + item + "' needs a positive end and supply");
        for (const DcoWindow& other : windows)
            if (other.name == window.name)
                throw Error("--window: " + window.name + " is given twice");
        windows.push_back(window);
    }
    if (windows.empty())
        throw Error("--window names no window");
    return windows;
}

Figures dco_command(const Arguments& arguments)
{
    const std::string& path = arguments.positional(0);
    const std::vector<DcoWindow> windows = parse_dco_windows(arguments.text("window"));
    const int periods = whole_number("periods", arguments.number("periods", 4), 2);
    const double tolerance = arguments.number("tolerance", 1e-3);

    const Waveform wave = read_wrdata(path, {"v(tap8)", "v(vctl)"});
    const Trace tap8 = wave.trace("v(tap8)");
    const Trace vctl = wave.trace("v(vctl)");

    Figures figures;
    bool started = !arguments.has("start");
    for (const DcoWindow& window : windows) {
        const DcoReading reading = read_dco_window(tap8, vctl, window, periods);
        figures.emplace_back("f_" + window.name + "_mhz", decimal(reading.hz * 1e-6));
        figures.emplace_back("drift_" + window.name,      decimal(reading.drift));
        figures.emplace_back("vctl_" + window.name + "_v", decimal(reading.vctl_v));
        if (!started && window.name == arguments.text("start")) {
            const double start = start_time(tap8, window.threshold, reading, tolerance);
            figures.emplace_back("start_us", decimal(start * 1e6));
            started = true;
        }
    }
    if (!started)
        throw Error("--start names no window");
    return figures;
}

// ------------------------------------------------------------------------
// Core bench
// ------------------------------------------------------------------------

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::size_t start = 0;
    while (start <= text.size()) {
        const std::size_t comma = text.find(',', start);
        const std::string item = text.substr(start, comma - start);
        if (!item.empty())
            items.push_back(item);
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return items;
}

CornerScale corner_scale(const Arguments& arguments)
{
    CornerScale scale;
    scale.r_unit  = arguments.number("r-unit");
    scale.c_scale = arguments.number("c-scale");
    if (!(scale.r_unit > 0) || !(scale.c_scale > 0))
        throw Error("--r-unit and --c-scale must be positive");
    return scale;
}

Figures core_plan_command(const Arguments& arguments)
{
    PlanRule rule;
    rule.spread   = arguments.number("spread", rule.spread);
    rule.first_s  = arguments.number("first-ns") * 1e-9;
    rule.code_s   = arguments.number("code-ns") * 1e-9;
    rule.rate_s   = arguments.number("rate-ns") * 1e-9;
    rule.supply_s = arguments.number("supply-ns") * 1e-9;
    const double vdd = arguments.number("vdd");
    if (!(vdd > 0))
        throw Error("--vdd must be positive");
    const std::string points = arguments.has("points") ? arguments.text("points") : "corner";
    if (points != "corner" && points != "sample")
        throw Error("--points must be corner or sample");
    rule.sample = points == "sample";
    const std::string rates = arguments.has("rates") ? arguments.text("rates") : "one";
    if (rates != "one" && rates != "two")
        throw Error("--rates must be one or two");
    rule.two_rates = rates == "two";

    const CornerScale scale = corner_scale(arguments);
    const Plan plan = core_plan(scale, split_list(arguments.text("steps")), rule);
    write_schedule(arguments.text("schedule"), plan);
    std::ofstream sources(arguments.text("sources"));
    sources << pwl_sources(plan, vdd);
    sources.close();
    if (!sources)
        throw Error(arguments.text("sources") + ": write failed");

    Figures figures = {{"core_stop_s", decimal(plan.stop_s)}};
    for (const char* name : {"800", "400", "edge_narrow_top", "edge_narrow_bottom", "edge_facing"}) {
        const std::size_t p = point_named(plan, name);
        if (p == std::string::npos)
            continue;
        const Code& code = plan.points[p].code;
        figures.emplace_back(std::string("code_") + name + "_coarse", whole(static_cast<std::size_t>(code.coarse)));
        figures.emplace_back(std::string("code_") + name + "_fine",   whole(static_cast<std::size_t>(code.fine)));
    }
    const BandPair least = least_pair(scale, BankDesign());
    figures.emplace_back("overlap_pair_coarse",   whole(static_cast<std::size_t>(least.coarse)));
    figures.emplace_back("overlap_narrow_coarse", whole(static_cast<std::size_t>(least.narrow)));
    figures.emplace_back("overlap_law_pct",       decimal(least.law_overlap_pct));
    figures.emplace_back("segments",              whole(plan.segments.size()));
    return figures;
}

// Rppd length for a resistance, from two replicas of one width
double replica_length(const std::string& text, double ohm)
{
    const std::vector<std::string> items = split_list(text);
    if (items.size() != 2)
        throw Error("--replica needs two LENGTH:OHM pairs");
    double length[2];
    double resistance[2];
    for (std::size_t k = 0; k < 2; ++k) {
        const std::size_t colon = items[k].find(':');
        if (colon == std::string::npos)
            throw Error("--replica: '" + items[k] + "' is not LENGTH:OHM");
        length[k]     = parse_number(items[k].substr(0, colon), "--replica length");
        resistance[k] = parse_number(items[k].substr(colon + 1), "--replica resistance");
    }
    const double per_um = (resistance[1] - resistance[0]) / (length[1] - length[0]);
    if (!(per_um > 0))
        throw Error("--replica: resistance must grow with length");
    const double result = length[0] + (ohm - resistance[0]) / per_um;
    if (!(result > 1.0))
        throw Error("bank resistor of " + decimal(ohm) + " ohm is shorter than 1 um");
    return result;
}

Figures core_command(const Arguments& arguments)
{
    const std::string& path = arguments.positional(0);
    const Plan plan = read_schedule(arguments.text("schedule"));
    const CornerScale scale = corner_scale(arguments);
    const double vdd = arguments.number("vdd");
    const BankDesign bank;

    CoreSignals signals;
    signals.tap8  = "v(tap8)";
    signals.error = "i(vmeas)";
    for (int unit = 0; unit < 2; ++unit) {
        signals.m1.push_back("@n.xdut.xu" + std::to_string(unit) + ".xm1.nsg13_lv_nmos[ids]");
        signals.reservoir.push_back("v(xdut.xu" + std::to_string(unit) + ".s)");
    }
    std::vector<std::string> names = {signals.tap8, signals.error};
    names.insert(names.end(), signals.m1.begin(), signals.m1.end());
    names.insert(names.end(), signals.reservoir.begin(), signals.reservoir.end());
    const Waveform wave = read_wrdata(path, names);

    // Settled points
    // The current into err_n falls as the bank draws more at a higher rate.
    // The 800 MHz code's two rates give K, and a point read at its expected
    // rate alone takes its zero from that read and K.
    std::map<std::string, Settled> settled;
    double drift = 0;
    auto window = [&](std::size_t k, const Point& point) {
        return read_window(wave, signals, plan.segments.at(k), 0.5 * vdd * point.supply, plan.window);
    };
    auto two_rates = [&](std::size_t p) {
        const Point& point = plan.points[p];
        const std::size_t above = segment_at(plan, p, 1);
        const std::size_t below = segment_at(plan, p, -1);
        if (above == std::string::npos || below == std::string::npos)
            throw Error("no read on both sides of the expected rate");
        const bool above_first = above < below;
        return settle_point(window(above_first ? above : below, point), window(above_first ? below : above, point),
                            -1, settle_limit(point.name));
    };
    const std::size_t slope_point = point_named(plan, "800");
    if (slope_point != 0)
        throw Error("the schedule must begin with the 800 MHz code");
    double relative_slope = 0;
    double slope_per_hz = 0;
    try {
        settled["800"] = two_rates(slope_point);
        const Window above = window(segment_at(plan, slope_point, 1), plan.points[slope_point]);
        const Window below = window(segment_at(plan, slope_point, -1), plan.points[slope_point]);
        slope_per_hz   = (above.current_a - below.current_a) / (above.rate_hz - below.rate_hz);
        relative_slope = slope_per_hz * settled["800"].hz / 8.0;
    } catch (const Error& error) {
        throw Error("point 800: " + std::string(error.what()));
    }
    drift = settled["800"].drift;
    for (std::size_t p = 1; p < plan.points.size(); ++p) {
        const Point& point = plan.points[p];
        try {
            const std::size_t own = segment_at(plan, p, 0);
            if (own != std::string::npos)
                settled[point.name] = settle_one_rate(window(own, point), relative_slope, settle_limit(point.name));
            else
                settled[point.name] = two_rates(p);
        } catch (const Error& error) {
            throw Error("point " + point.name + ": " + error.what());
        }
        drift = std::max(drift, settled[point.name].drift);
    }
    auto frequency = [&](const std::string& name) {
        const auto found = settled.find(name);
        if (found == settled.end())
            throw Error("the schedule has no point " + name);
        return found->second.hz;
    };

    // Fine step and carries
    const Point& top = plan.points.front();
    const double f_minus = frequency("minus16");
    const double f_plus  = frequency("plus16");
    const double centre  = 0.5 * (f_minus + f_plus);
    const double beta    = (f_minus - f_plus) / (32.0 * centre);
    const double design  = fine_step_design(top.code, bank);
    const double plan_beta = fine_step_plan(centre, top.code, scale, bank);
    if (!(beta > 0))
        throw Error("16 more fine LSB did not lower the settled frequency");
    const double carry_127 = (frequency("fine127") / frequency("fine128") - 1.0) / beta;
    const double carry_255 = (frequency("fine255") / frequency("fine256") - 1.0) / beta;

    // Least overlapping pair
    const BandPair least = least_pair(scale, bank);
    const double overlap = overlap_pct(least, frequency("edge_narrow_top"), frequency("edge_narrow_bottom"),
                                       frequency("edge_facing"));

    // Supply steps against the 800 MHz code at the corner's supply
    double residue = -1;
    std::vector<Shift> shifts;
    Figures steps;
    for (const Point& point : plan.points) {
        if (point.supply == 1.0)
            continue;
        const double shift = frequency(point.name) / frequency("800") - 1.0;
        const double per_pct = std::fabs(shift) * 1e6 / (100.0 * std::fabs(point.supply - 1.0));
        shifts.push_back({point.name, 100.0 * shift});
        steps.emplace_back(point.name + "_ppm_per_pct", decimal(per_pct));
        steps.emplace_back(point.name + "_shift_pct",   decimal(100.0 * shift));
        residue = std::max(residue, per_pct);
    }
    if (residue < 0)
        throw Error("the schedule has no supply step");
    const Shift worst = worst_shift(shifts);

    // Bank resistors for the noise run
    const Settled& bias = settled["800"];
    std::vector<double> lengths;
    for (std::size_t k = 0; k < bias.m1_a.size(); ++k) {
        if (!(bias.m1_a[k] > 0 && bias.reservoir_v[k] > 0))
            throw Error("unit " + whole(k) + " has no M1 current or reservoir voltage");
        lengths.push_back(replica_length(arguments.text("replica"), bias.reservoir_v[k] / bias.m1_a[k]));
    }
    const double mean_length = 0.5 * (lengths[0] + lengths[1]);

    Figures figures = {{"f_800_mhz", decimal(frequency("800") * 1e-6)}};
    if (settled.count("400") != 0)
        figures.emplace_back("f_400_mhz", decimal(frequency("400") * 1e-6));
    const Figures rest = {
        {"slope_a_per_hz",      decimal(slope_per_hz)},
        {"f_minus16_mhz",       decimal(f_minus * 1e-6)},
        {"f_plus16_mhz",        decimal(f_plus * 1e-6)},
        {"beta",                decimal(beta)},
        {"beta_design",         decimal(design)},
        {"fine_step_error_pct", decimal(100.0 * std::fabs(beta / design - 1.0))},
        {"beta_plan",           decimal(plan_beta)},
        {"fine_step_error_plan_pct", decimal(100.0 * std::fabs(beta / plan_beta - 1.0))},
        {"carry_127_lsb",       decimal(carry_127)},
        {"carry_255_lsb",       decimal(carry_255)},
        {"overlap_pair_coarse", whole(static_cast<std::size_t>(least.coarse))},
        {"overlap_narrow_coarse", whole(static_cast<std::size_t>(least.narrow))},
        {"f_edge_narrow_top_mhz",    decimal(frequency("edge_narrow_top") * 1e-6)},
        {"f_edge_narrow_bottom_mhz", decimal(frequency("edge_narrow_bottom") * 1e-6)},
        {"f_edge_facing_mhz",        decimal(frequency("edge_facing") * 1e-6)},
        {"overlap_law_pct",     decimal(least.law_overlap_pct)},
        {"overlap_min_pct",     decimal(overlap)},
    };
    figures.insert(figures.end(), rest.begin(), rest.end());
    figures.insert(figures.end(), steps.begin(), steps.end());
    figures.emplace_back("supply_residue_ppm_per_pct", decimal(residue));
    figures.emplace_back("supply_shift_signed_pct", decimal(worst.pct));
    figures.emplace_back("supply_shift_pct", decimal(std::fabs(worst.pct)));
    figures.emplace_back("settle_drift_max", decimal(drift));
    figures.emplace_back("m1_u0_ua", decimal(bias.m1_a[0] * 1e6));
    figures.emplace_back("reservoir_u0_v", decimal(bias.reservoir_v[0]));
    figures.emplace_back("bank_length_u0_um", decimal(lengths[0]));
    figures.emplace_back("bank_length_u1_um", decimal(lengths[1]));
    figures.emplace_back("bank_length_u2_um", decimal(mean_length));
    figures.emplace_back("bank_length_u3_um", decimal(mean_length));
    return figures;
}

Figures core_noise_command(const Arguments& arguments)
{
    const std::string& path = arguments.positional(0);
    const double output = arguments.number("output-hz");
    const double offset = arguments.number("offset-hz", 1e6);
    if (!(output > 0) || !(offset > 0))
        throw Error("--output-hz and --offset-hz must be positive");
    const std::string sample = arguments.has("sample") ? arguments.text("sample") : "no";
    if (sample != "yes" && sample != "no")
        throw Error("--sample must be yes or no");

    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        std::string text;
        if (fields >> name >> equals >> text && equals == "=")
            values[name] = parse_number(text, path + ": " + name);
    }

    // Drawn R_u of unit 0, read by the transient and after each reset here
    // Units of the nominal models read exactly 1.
    Figures figures;
    if (arguments.has("draw")) {
        const double draw = arguments.number("draw");
        for (const int m : {1, 2, 4}) {
            const auto found = values.find("r_u0_draw_m" + std::to_string(m));
            if (found == values.end())
                throw Error(path + ": no drawn R_u at m = " + std::to_string(m));
            if (std::fabs(found->second - draw) > 1e-5 * std::max(1.0, std::fabs(draw)))
                throw Error("the drawn R_u of unit 0 reads " + decimal(found->second) + " at m = "
                            + std::to_string(m) + " against " + decimal(draw) + " in the transient: the draw changed");
        }
        if (sample == "yes" && std::fabs(draw - 1.0) < 1e-6)
            throw Error("the drawn R_u of unit 0 reads the nominal 1 in a sample: no mismatch acts");
        figures.emplace_back("r_u0_draw", decimal(draw));
    } else if (sample == "yes") {
        throw Error("a sample needs --draw");
    }

    for (const int m : {1, 2, 4}) {
        const std::string suffix = "_m" + std::to_string(m);
        const auto density = values.find("i_noise_density" + suffix);
        const auto current = values.find("i_compared" + suffix);
        if (density == values.end() || current == values.end())
            throw Error(path + ": no noise density or compared current at m = " + std::to_string(m));
        if (!(density->second > 0) || !(current->second > 0))
            throw Error(path + ": noise density and compared current must be positive at m = "
                        + std::to_string(m));
        const double carrier = output * output / (offset * offset);
        const double dbc = 10.0 * std::log10(0.5 * carrier * density->second
                                             / (current->second * current->second));
        figures.emplace_back("fll_noise" + suffix + "_dbc_hz", decimal(dbc));
    }
    return figures;
}

struct Command {
    const char*           name;
    std::size_t           positionals;
    std::set<std::string> options;
    Figures               (*measure)(const Arguments&);
};

const std::vector<Command> commands = {
    {"period",  2, {"threshold", "from", "to"}, period_command},
    {"lock",    1, {"ref", "fb", "osc", "bb", "n", "threshold", "codes", "fb_threshold", "from", "band_ps",
                    "run_limit", "window_ps", "resolution_ps", "csv"},
                 lock_command},
    {"cycles",  1, {"n", "from", "band_ps", "run_limit", "window_ps", "resolution_ps"},
                 cycles_command},
    {"compare", 0, {"model", "transistor", "cycles"}, compare_command},
    {"power",   1, {"current", "vdd", "from", "to"}, power_command},
    {"freqs",   2, {"threshold", "windows"}, freqs_command},
    {"dco",     1, {"window", "periods", "start", "tolerance"}, dco_command},
    {"steplag", 2, {"threshold", "low", "launch", "high"}, steplag_command},
    {"core-plan", 0, {"r-unit", "c-scale", "vdd", "steps", "first-ns", "code-ns", "rate-ns", "supply-ns",
                      "schedule", "sources", "spread", "points", "rates"},
                 core_plan_command},
    {"core",    1, {"schedule", "vdd", "r-unit", "c-scale", "replica"}, core_command},
    {"core-noise", 1, {"output-hz", "offset-hz", "draw", "sample"}, core_noise_command},
    {"loop-gain", 1, {"db", "phase", "tap8-hz", "fit-max-hz", "zeros", "poles", "max-error"}, loop_gain_command},
    {"ring-gain", 2, {"threshold", "levels", "target-hz", "periods"}, ring_gain_command},
};

bool asks_for_help(const std::vector<std::string>& args)
{
    if (!args.empty() && (args[0] == "help" || args[0] == "-h"))
        return true;
    for (const std::string& arg : args)
        if (arg == "--help")
            return true;
    return false;
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (asks_for_help(args)) {
        out << usage;
        return 0;
    }
    if (args.empty()) {
        err << usage;
        return 2;
    }

    try {
        for (const Command& command : commands) {
            if (args[0] != command.name)
                continue;
            const Figures figures = command.measure(Arguments(args, command.positionals, command.options));
            for (const auto& figure : figures)
                out << figure.first << " = " << figure.second << '\n';
            out.flush();
            return 0;
        }
        throw Error("unknown command " + args[0] + " (try --help)");
    } catch (const std::exception& error) {
        err << "suitra_meas: " << error.what() << '\n';
        return 2;
    }
}

}  // namespace meas
