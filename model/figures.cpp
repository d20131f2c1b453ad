// ------------------------------------------------------------------------
// figures.cpp  Figures of the model bench
// ------------------------------------------------------------------------

#include "figures.h"

#include "jitter.h"
#include "session.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <string>

namespace model {

namespace {

// ------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------

const int    divide_ratios[]    = {8, 12, 16};
const double start_limit_s      = 150e-6;
const double hold_check_s       = 22e-6;
const double jtf_window_s       = 250e-6;
const double jtf_frequencies[]  = {0.05e6, 0.1e6, 0.2e6, 0.3e6, 0.5e6, 0.7e6, 1.0e6, 1.4e6,
                                   2.0e6, 2.8e6, 4.0e6, 5.6e6, 8.0e6, 11e6};
const double jitter_run_s       = 700e-6;
const int    jitter_segment     = 1 << 14;
const double monitor_offsets[]  = {0.0101, -0.0101, 0.05, -0.05};
const double monitor_moments[]  = {3e-6, 8.5e-6, 14e-6, 19.5e-6};
const int    monitor_cycles     = 2048;
const int    false_flag_windows = 16;
const double ripple_v           = 10e-3;
const double ripple_frequencies[] = {0.1e6, 0.3e6, 1e6, 3e6, 10e6, 25e6};

// Architecture's start-up budget, section 4.3
struct BudgetStep {
    const char* name;
    double      budget_us;
    Step        steps[2];
};
const BudgetStep budget[] = {
    {"power",   3.0,  {Step::power, Step::power}},
    {"coarse",  4.7,  {Step::coarse, Step::coarse}},
    {"fine",    11.7, {Step::fine, Step::hop}},
    {"acquire", 2.0,  {Step::acquire, Step::acquire}},
    {"lock",    10.2, {Step::lock, Step::lock}},
    {"trim",    24.4, {Step::trim, Step::trim_count}},
};

struct Clock {
    std::clock_t start = std::clock();
    double simulated_s = 0.0;
    double cpu_s() const { return double(std::clock() - start) / CLOCKS_PER_SEC; }
};

Clock cpu;

void report_failure(int& failures, const char* figure, const std::string& why)
{
    failures++;
    std::printf("# %s not printed: %s\n", figure, why.c_str());
}

// Preset codes, no search and no trim: the locked-loop figures start this
// way so that they do not depend on the calibration sequence
StartOptions preset_start(int n, const FigureOptions& options)
{
    StartOptions start;
    start.first_gear  = options.first_gear;
    start.gear_length = options.gear_length;
    start.n         = n;
    start.kp        = options.kp;
    start.ki        = options.ki;
    start.run_limit = options.run_limit;
    start.search    = false;
    start.auto_trim = false;
    return start;
}

// Cold start to clk_out enabled, then the model's own lock check
struct ColdStart {
    bool        ok = false;
    std::string failure;
    StartResult result;
};

// A strict start also holds the model's own lock check after clk_out
// enable. The monitor's cases only need clk_out enabled and no flag.
ColdStart cold_start(Session& session, const StartOptions& start, bool strict = true)
{
    ColdStart run;
    session.start(start);
    run.result = session.run_to_ready(start_limit_s);
    if (run.result.cal_fail) {
        run.failure = "cal_fail set at N = " + std::to_string(start.n);
        return run;
    }
    if (!run.result.ready) {
        run.failure = "clk_out not enabled within " + std::to_string(start_limit_s * 1e6)
                    + " us at N = " + std::to_string(start.n);
        return run;
    }

    double ready = session.loop.time_s();
    session.loop.run_until(ready + hold_check_s);
    if (!strict) {
        run.ok = true;
        return run;
    }
    PhaseCheck check = session.check_phase(lock_check_cycles);
    if (!check.locked || session.slipped_since(ready)) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "N = %d not held in lock after clk_out enable (rms %.1f ps, worst %.1f ps, "
                      "slope %.1f ppm)", start.n, check.rms_s * 1e12, check.worst_s * 1e12,
                      check.slope_ppm);
        run.failure = text;
        return run;
    }
    run.ok = true;
    return run;
}

// ------------------------------------------------------------------------
// Lock time
// ------------------------------------------------------------------------

std::string step_times(const StartResult& result)
{
    std::string text;
    char part[80];
    for (const BudgetStep& step : budget) {
        double spent = result.step_s[static_cast<int>(step.steps[0])];
        if (step.steps[1] != step.steps[0])
            spent += result.step_s[static_cast<int>(step.steps[1])];
        std::snprintf(part, sizeof part, " %s %.1f/%.1f", step.name, spent * 1e6, step.budget_us);
        text += part;
    }
    return text;
}

int lock_time(const Params& params, const FigureOptions& options)
{
    int failures = 0;
    double worst = 0.0;
    for (int n : divide_ratios) {
        StartOptions start;
        start.n          = n;
        start.kp         = options.kp;
        start.ki         = options.ki;
        start.run_limit  = options.run_limit;
        start.first_gear  = options.first_gear;
        start.gear_length = options.gear_length;

        Session session(params, options.seed + n);
        ColdStart run = cold_start(session, start);
        cpu.simulated_s += session.loop.time_s();
        if (!run.ok) {
            report_failure(failures, "lock_time_us", run.failure);
            std::printf("# N = %d steps spent/budget us:%s\n", n, step_times(run.result).c_str());

            // What-if: the detector's flags cleared while the counter is held
            Session what_if(params, LoopOptions{options.seed + n, true, true});
            ColdStart other = cold_start(what_if, start);
            cpu.simulated_s += what_if.loop.time_s();
            if (other.ok)
                std::printf("# what-if, detector cleared during restart (not the design): N = %d "
                            "locks in %.1f us, steps:%s\n", n,
                            (other.result.ready_s - other.result.enable_s) * 1e6,
                            step_times(other.result).c_str());
            else
                std::printf("# what-if, detector cleared during restart (not the design): %s\n",
                            other.failure.c_str());
            continue;
        }

        double total = (run.result.ready_s - run.result.enable_s) * 1e6;
        worst = std::max(worst, total);
        std::printf("lock_time_n%d_us = %.2f\n", n, total);
        for (const BudgetStep& step : budget) {
            double spent = run.result.step_s[static_cast<int>(step.steps[0])];
            if (step.steps[1] != step.steps[0])
                spent += run.result.step_s[static_cast<int>(step.steps[1])];
            std::printf("lock_step_%s_n%d_us = %.2f  # budget %.1f us%s\n", step.name, n,
                        spent * 1e6, step.budget_us,
                        spent * 1e6 > step.budget_us ? ", over" : "");
        }
    }
    if (failures == 0)
        std::printf("lock_time_us = %.2f  # worst of N = 8, 12, 16, enable to clk_out\n", worst);
    return failures;
}

}  // namespace

// ------------------------------------------------------------------------
// Jitter transfer
// ------------------------------------------------------------------------

JtfResult measure_jtf(const Params& params, int n, std::uint64_t seed,
                      const FigureOptions& options, double amplitude_s)
{
    JtfResult jtf;
    Session session(params, seed);
    ColdStart run = cold_start(session, preset_start(n, options));
    if (!run.ok) {
        jtf.failure = run.failure;
        cpu.simulated_s += session.loop.time_s();
        return jtf;
    }
    jtf.lock_time_s = run.result.ready_s - run.result.enable_s;

    Loop& loop = session.loop;
    for (double frequency : jtf_frequencies) {
        double period  = 1.0 / frequency;
        double start_s = loop.time_s();
        double settle  = std::max(4e-6, 2.0 * period);
        double window  = std::ceil(std::max(jtf_window_s, 8.0 * period) / period) * period;
        loop.reference().set_modulation(amplitude_s, frequency, start_s);
        size_t first = loop.fb_edges.size();
        loop.run_until(start_s + settle + window);

        std::vector<double> time, error;
        for (size_t i = first; i < loop.fb_edges.size(); i++) {
            const FbEdge& edge = loop.fb_edges[i];
            double nominal = loop.reference().nominal_s(edge.ref_index);
            if (nominal < start_s + settle)
                continue;
            time.push_back(nominal);
            error.push_back(edge.time_s - nominal);
        }
        Tone tone = fit_tone(time, error, frequency, start_s);
        jtf.points.push_back({frequency, 20.0 * std::log10(tone.amplitude() / amplitude_s)});
    }
    loop.reference().set_modulation(0.0, 0.0, 0.0);
    cpu.simulated_s += loop.time_s();

    // The loop must still be locked after the sweep
    double sweep_end = loop.time_s();
    loop.run_until(sweep_end + hold_check_s);
    if (!session.check_phase(lock_check_cycles).locked || session.slipped_since(sweep_end)) {
        jtf.failure = "loop not locked after the modulation sweep at N = " + std::to_string(n);
        return jtf;
    }

    // Each point is averaged with its neighbours in log frequency, because
    // the phase wander of the noisy loop leaves about 1 dB of scatter
    std::vector<JtfPoint> points = jtf.points;
    for (size_t i = 1; i + 1 < points.size(); i++)
        points[i].gain_db = (jtf.points[i - 1].gain_db + jtf.points[i].gain_db
                             + jtf.points[i + 1].gain_db) / 3.0;

    // -3 dB point, interpolated in log frequency
    if (points.front().gain_db < -3.0) {
        jtf.failure = "bandwidth below the lowest modulation frequency";
        return jtf;
    }
    for (size_t i = 1; i < points.size(); i++) {
        if (points[i].gain_db < -3.0) {
            double low  = std::log(points[i - 1].frequency_hz);
            double high = std::log(points[i].frequency_hz);
            double share = (-3.0 - points[i - 1].gain_db) / (points[i].gain_db - points[i - 1].gain_db);
            jtf.bandwidth_hz = std::exp(low + share * (high - low));
            break;
        }
    }
    if (jtf.bandwidth_hz == 0.0) {
        jtf.failure = "bandwidth above the highest modulation frequency";
        return jtf;
    }
    for (const JtfPoint& point : points)
        jtf.peaking_db = std::max(jtf.peaking_db, point.gain_db);
    jtf.ok = true;
    return jtf;
}

namespace {

int jitter_transfer(const Params& params, const FigureOptions& options)
{
    int failures = 0;
    double least = 1e99, greatest = 0.0, peaking = 0.0;
    for (int n : jtf_divide_ratios) {
        JtfResult jtf = measure_jtf(params, n, jtf_seed(options.seed, n), options, jtf_amplitude_s);
        if (!jtf.ok) {
            report_failure(failures, "jtf_bw_mhz and jtf_peaking_db", jtf.failure);
            continue;
        }
        std::printf("# jitter transfer at N = %d, %.0f ps sinusoidal reference modulation, "
                    "before smoothing:", n, jtf_amplitude_s * 1e12);
        for (const JtfPoint& point : jtf.points)
            std::printf(" %.2g MHz %.2f dB,", point.frequency_hz / 1e6, point.gain_db);
        std::printf("\n");
        std::printf("jtf_bw_n%d_mhz = %.3f\njtf_peaking_n%d_db = %.2f\n", n,
                    jtf.bandwidth_hz / 1e6, n, jtf.peaking_db);
        least    = std::min(least, jtf.bandwidth_hz);
        greatest = std::max(greatest, jtf.bandwidth_hz);
        peaking  = std::max(peaking, jtf.peaking_db);
    }
    if (failures == 0) {
        std::printf("jtf_bw_mhz_min = %.3f\njtf_bw_mhz_max = %.3f\n", least / 1e6, greatest / 1e6);
        std::printf("jtf_bw_mhz = %.3f  # least of N = 8, 12, 16\n", least / 1e6);
        std::printf("jtf_bw_mhz = %.3f  # greatest of N = 8, 12, 16\n", greatest / 1e6);
        std::printf("jtf_peaking_db = %.2f  # worst of N = 8, 12, 16\n", peaking);
        std::printf("jtf_margin_low_pct = %.1f  # least bandwidth above 0.5 MHz\n",
                    100.0 * (least / 0.5e6 - 1.0));
        std::printf("jtf_margin_high_pct = %.1f  # greatest bandwidth below 3 MHz\n",
                    100.0 * (1.0 - greatest / 3e6));
    }
    return failures;
}

// ------------------------------------------------------------------------
// Integrated jitter
// ------------------------------------------------------------------------

int integrated_jitter(const Params& params, const FigureOptions& options)
{
    int failures = 0;
    Session session(params, options.seed + 200);
    ColdStart run = cold_start(session, preset_start(16, options));
    if (!run.ok) {
        report_failure(failures, "jitter_ps", run.failure);
        cpu.simulated_s += session.loop.time_s();
        return failures;
    }

    // Every eighth osc edge, so the series is sampled at 100 MHz
    Loop& loop = session.loop;
    loop.record_osc = true;
    double from = loop.time_s();
    loop.run_until(from + jitter_run_s);
    cpu.simulated_s += loop.time_s();

    std::vector<double> error;
    double period = 1.0 / (params.ref_hz * 16);
    for (size_t i = 0; i < loop.osc_edges.size(); i += 8)
        error.push_back(loop.osc_edges[i] - loop.osc_edges[0] - i * period);

    if (!session.check_phase(lock_check_cycles).locked || session.slipped_since(from)) {
        report_failure(failures, "jitter_ps", "loop lost lock during the jitter run");
        return failures;
    }
    Spectrum spectrum = error_spectrum(error, 8.0 * period, jitter_segment);
    double jitter = integrated_rms(spectrum, 10e3, 25e6);
    std::printf("jitter_ps = %.2f  # estimate from the ISF and .noise parameters of the "
                "corner, integrated 10 kHz to 25 MHz at 800 MHz, not a measured random jitter\n",
                jitter * 1e12);
    std::printf("jitter_trim_units = %d\n", __builtin_popcount(loop.core_code().trim));
    return failures;
}

// ------------------------------------------------------------------------
// Monitor
// ------------------------------------------------------------------------

int monitor(const Params& params, const FigureOptions& options)
{
    int failures = 0, missed = 0, cases = 0, false_flags = 0;
    std::uint64_t seed = options.seed + 300;

    // Outputs pushed off frequency with the codes frozen, from two moments
    for (int n : divide_ratios) {
        for (double offset : monitor_offsets) {
            for (double moment : monitor_moments) {
                Session session(params, seed++);
                ColdStart run = cold_start(session, preset_start(n, options), false);
                if (!run.ok) {
                    report_failure(failures, "monitor_missed", run.failure);
                    cpu.simulated_s += session.loop.time_s();
                    continue;
                }
                Loop& loop = session.loop;
                loop.run_until(loop.time_s() + moment);
                if (loop.outputs().mon_fail) {
                    report_failure(failures, "monitor_missed", "monitor flagged before the offset");
                    continue;
                }
                loop.dco().freeze_codes(true);
                loop.dco().set_offset(offset);
                double from = loop.time_s();
                double limit = from + monitor_cycles / params.ref_hz;
                bool flagged = loop.run_until(limit, [&] { return loop.outputs().mon_fail; });
                cpu.simulated_s += loop.time_s();
                cases++;
                if (!flagged) {
                    missed++;
                    std::printf("# monitor missed %+.2f%% at N = %d, from %.0f us after enable\n",
                                offset * 100, n, moment * 1e6);
                } else {
                    std::printf("# monitor flagged %+.2f%% at N = %d after %.0f cycles\n",
                                offset * 100, n, (loop.time_s() - from) * params.ref_hz);
                }
            }
        }
    }
    if (failures == 0)
        std::printf("monitor_missed = %d  # of %d offsets of 1.01%% and 5%%, both signs, N = 8, 12, 16\n",
                    missed, cases);

    // Locked loops left running with noise
    int false_failures = 0, lock_losses = 0;
    for (int n : divide_ratios) {
        Session session(params, seed++);
        ColdStart run = cold_start(session, preset_start(n, options));
        if (!run.ok) {
            report_failure(false_failures, "monitor_false_flags", run.failure);
            cpu.simulated_s += session.loop.time_s();
            continue;
        }
        Loop& loop = session.loop;
        bool last = loop.outputs().mon_fail;
        bool last_lock = loop.outputs().lock;
        int flags = last ? 1 : 0;
        bool valid_seen = false;
        loop.on_ref_rise = [&] {
            bool now = loop.outputs().mon_fail;
            if (now && !last)
                flags++;
            last = now;
            valid_seen = valid_seen || loop.outputs().mon_valid;
            if (last_lock && !loop.outputs().lock)
                lock_losses++;
            last_lock = loop.outputs().lock;
        };
        loop.run_until(loop.time_s() + false_flag_windows * monitor_cycles / params.ref_hz);
        loop.on_ref_rise = nullptr;
        cpu.simulated_s += loop.time_s();
        if (!valid_seen) {
            report_failure(false_failures, "monitor_false_flags", "mon_valid never set");
            continue;
        }
        false_flags += flags;
        std::printf("# monitor flags on a locked loop at N = %d over %d windows: %d\n", n,
                    false_flag_windows, flags);
    }
    if (false_failures == 0) {
        std::printf("monitor_false_flags = %d\n", false_flags);
        std::printf("lock_losses_in_lock = %d  # lock bit falls over the same runs\n", lock_losses);
    }
    return failures + false_failures;
}

// ------------------------------------------------------------------------
// Supply ripple
// ------------------------------------------------------------------------

// Output phase at every eighth osc edge, fitted at the ripple frequency:
// twice the fitted amplitude is the peak-to-peak jitter that the ripple adds
int supply_ripple(const Params& params, const FigureOptions& options)
{
    int failures = 0;
    Session session(params, options.seed + 400);
    ColdStart run = cold_start(session, preset_start(16, options));
    if (!run.ok) {
        report_failure(failures, "ripple_jitter_pp_ps", run.failure);
        cpu.simulated_s += session.loop.time_s();
        return failures;
    }
    Loop& loop = session.loop;
    double period = 1.0 / (params.ref_hz * 16);
    double worst = 0.0;
    std::printf("# supply ripple of %.0f mV, added peak-to-peak jitter at N = 16:", ripple_v * 1e3);
    for (double frequency : ripple_frequencies) {
        double start_s = loop.time_s();
        double settle  = std::max(5e-6, 2.0 / frequency);
        double window  = std::ceil(std::max(20e-6, 10.0 / frequency) * frequency) / frequency;
        loop.dco().supply().set_ripple(start_s, ripple_v, frequency);
        loop.osc_edges.clear();
        loop.record_osc = true;
        loop.run_until(start_s + settle + window);
        loop.record_osc = false;

        std::vector<double> time, error;
        double first = loop.osc_edges.empty() ? 0.0 : loop.osc_edges[0];
        for (size_t i = 0; i < loop.osc_edges.size(); i += 8) {
            if (loop.osc_edges[i] < start_s + settle)
                continue;
            time.push_back(loop.osc_edges[i]);
            error.push_back(loop.osc_edges[i] - first - i * period);
        }
        double added = 2.0 * fit_tone(time, error, frequency, start_s).amplitude();
        worst = std::max(worst, added);
        std::printf(" %.2g MHz %.2f ps,", frequency / 1e6, added * 1e12);
    }
    std::printf("\n");
    loop.dco().supply().set_ripple(0.0, 0.0, 0.0);
    double quiet = loop.time_s();
    loop.run_until(quiet + hold_check_s);
    cpu.simulated_s += loop.time_s();
    if (!session.check_phase(lock_check_cycles).locked || session.slipped_since(quiet)) {
        report_failure(failures, "ripple_jitter_pp_ps", "loop not locked at the end of the ripple sweep");
        return failures;
    }
    std::printf("ripple_jitter_pp_ps = %.2f  # worst of 100 kHz to 25 MHz, %.0f mV amplitude\n",
                worst * 1e12, ripple_v * 1e3);
    return failures;
}

// ------------------------------------------------------------------------
// Noise trim
// ------------------------------------------------------------------------

const int    trim_codes[]    = {0b0001, 0b0011, 0b0111, 0b1111};
const double trim_jitter_s   = 400e-6;
const double trim_limit_s    = 300e-6;
const int    ncnt_frames     = 8;
const int    ncnt_cycles     = 512;

// Integrated jitter of a locked loop at N = 16 over the next run
double jitter_of(Loop& loop, double run_s)
{
    loop.osc_edges.clear();
    loop.record_osc = true;
    loop.run_until(loop.time_s() + run_s);
    loop.record_osc = false;
    double period = 1.0 / (loop.params().ref_hz * 16);
    std::vector<double> error;
    for (size_t i = 0; i < loop.osc_edges.size(); i += 8)
        error.push_back(loop.osc_edges[i] - loop.osc_edges[0] - i * period);
    loop.osc_edges.clear();
    return integrated_rms(error_spectrum(error, 8.0 * period, jitter_segment), 10e3, 25e6);
}

// N_CNT against jitter at each trim, then the trim's own search at three
// N_REF settings between them
int noise_trim(const Params& params, const FigureOptions& options)
{
    int failures = 0;
    std::vector<double> counts, jitters;
    for (int code : trim_codes) {
        Session session(params, options.seed + 500 + code);
        StartOptions start = preset_start(16, options);
        start.trim = code;
        ColdStart run = cold_start(session, start);
        if (!run.ok) {
            report_failure(failures, "trim_error_pct", run.failure);
            cpu.simulated_s += session.loop.time_s();
            return failures;
        }
        double count = 0.0;
        for (int frame = 0; frame < ncnt_frames; frame++) {
            session.loop.run_until(session.loop.time_s() + ncnt_cycles / params.ref_hz);
            count += (session.loop.logic().read(reg::ncnt) & 0x3ff) / double(ncnt_frames);
        }
        counts.push_back(count);
        jitters.push_back(jitter_of(session.loop, trim_jitter_s));
        cpu.simulated_s += session.loop.time_s();
        std::printf("# trim units %d: N_CNT %.1f, jitter %.2f ps (estimate)\n",
                    __builtin_popcount(code), count, jitters.back() * 1e12);
    }

    double worst = 0.0;
    for (int i = 0; i < 3; i++) {
        double nref   = 0.5 * (counts[i] + counts[i + 1]);
        double target = 0.5 * (jitters[i] + jitters[i + 1]);
        Session session(params, options.seed + 600 + i);
        StartOptions start = preset_start(16, options);
        start.auto_trim = true;
        start.nref      = static_cast<int>(std::lround(nref));
        session.start(start);
        StartResult result = session.run_to_ready(trim_limit_s);
        if (!result.ready) {
            report_failure(failures, "trim_error_pct",
                           "noise trim at N_REF " + std::to_string(start.nref) + " did not finish");
            cpu.simulated_s += session.loop.time_s();
            continue;
        }
        double jitter = jitter_of(session.loop, trim_jitter_s);
        cpu.simulated_s += session.loop.time_s();
        double error = std::fabs(jitter - target) / target * 100.0;
        worst = std::max(worst, error);
        std::printf("# N_REF %d: trim units %d, jitter %.2f ps against a target of %.2f ps\n",
                    start.nref, __builtin_popcount(session.loop.core_code().trim), jitter * 1e12,
                    target * 1e12);
    }
    if (failures == 0)
        std::printf("trim_error_pct = %.1f  # worst of three N_REF settings, jitter estimates\n",
                    worst);
    return failures;
}

}  // namespace

// ------------------------------------------------------------------------
// Phase step
// ------------------------------------------------------------------------

int print_phase_step(const Params& params, int n, double step_s, std::uint64_t seed, bool noise)
{
    FigureOptions options;
    Session session(params, LoopOptions{seed, noise, false});
    ColdStart run = cold_start(session, preset_start(n, options));
    if (!run.ok) {
        std::printf("# phase step not run: %s\n", run.failure.c_str());
        return 1;
    }
    Loop& loop = session.loop;
    double period = loop.reference().period_s();
    std::int64_t first = loop.ref_index() + 2;
    double at = loop.reference().nominal_s(first) - 0.25 * period;
    loop.reference().set_phase_step(at, step_s);
    size_t from = loop.fb_edges.size();
    loop.run_until(at + 400 * period);

    std::printf("# seed %llu, N = %d, reference edges %.1f ps late from cycle 0, %s\n",
                static_cast<unsigned long long>(seed), n, step_s * 1e12,
                noise ? "with noise" : "noiseless");
    std::printf("# cycle  phase error of fb against the moved reference (ps)\n");
    double settle = -1.0;
    for (size_t i = from; i < loop.fb_edges.size(); i++) {
        const FbEdge& edge = loop.fb_edges[i];
        std::int64_t cycle = edge.ref_index - first;
        if (cycle < -4)
            continue;
        double moved = loop.reference().nominal_s(edge.ref_index) + (cycle >= 0 ? step_s : 0.0);
        double error = edge.time_s - moved;
        std::printf("%6lld  %9.2f\n", static_cast<long long>(cycle), error * 1e12);
        if (cycle >= 0 && std::fabs(error) > 0.1 * std::fabs(step_s))
            settle = -1.0;
        else if (cycle >= 0 && settle < 0.0)
            settle = cycle;
    }
    if (settle < 0.0) {
        std::printf("# the phase error did not settle within 10%% of the step\n");
        return 1;
    }
    std::printf("step_settle_cycles = %.0f  # to within 10%% of the step for good\n", settle);
    return 0;
}

// ------------------------------------------------------------------------
// All figures
// ------------------------------------------------------------------------

int print_figures(const Params& params, const FigureOptions& options)
{
    cpu = Clock{};
    std::printf("# suitra_model figures, corner %s, seed %llu\n", params.corner.c_str(),
                static_cast<unsigned long long>(options.seed));
    std::printf("seed = %llu\n", static_cast<unsigned long long>(options.seed));
    auto field = [](int value) { return value < 0 ? std::string("reset") : std::to_string(value); };
    std::printf("# register settings before enable: K_P %s, K_I %s, first gear %s, "
                "gear length %s, in-lock run limit %s\n", field(options.kp).c_str(),
                field(options.ki).c_str(), field(options.first_gear).c_str(),
                field(options.gear_length).c_str(), field(options.run_limit).c_str());
    std::fflush(stdout);

    int failures = 0;
    failures += lock_time(params, options);
    std::fflush(stdout);
    failures += jitter_transfer(params, options);
    std::fflush(stdout);
    failures += integrated_jitter(params, options);
    std::fflush(stdout);
    failures += monitor(params, options);
    std::fflush(stdout);
    if (options.stretch) {
        failures += supply_ripple(params, options);
        std::fflush(stdout);
        failures += noise_trim(params, options);
    }

    std::printf("cpu_s_per_us = %.4f  # CPU seconds a simulated microsecond, %.0f us in %.1f s\n",
                cpu.cpu_s() / (cpu.simulated_s * 1e6), cpu.simulated_s * 1e6, cpu.cpu_s());
    return failures;
}

}  // namespace model
