// ------------------------------------------------------------------------
// cli.cpp  Command line of suitra_meas
// ------------------------------------------------------------------------

#include "cli.h"

#include "lock.h"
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
