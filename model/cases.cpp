// ------------------------------------------------------------------------
// cases.cpp  Self-checking cases of the logic bench
// ------------------------------------------------------------------------

#include "cases.h"

#include "figures.h"
#include "session.h"
#include "tracking.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <vector>

namespace model {

namespace {

// ------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------

const double lock_budget_s  = 60e-6;
const double start_limit_s  = 100e-6;
const double hold_check_s   = 22e-6;
const double supply_step_v  = 0.012;
const double supply_watch_s = 60e-6;

struct Outcome {
    bool        pass = false;
    std::string detail;
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[300];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// Tracking gains of the corner's own parameter file, as a register write
// before enable would set them on that corner's chip. A case that moves
// the DCO's parameters keeps its corner's gains.
StartOptions base_start(const TrackingGains& gains, int n)
{
    StartOptions start;
    start.n          = n;
    start.kp         = gains.kp;
    start.ki         = gains.ki;
    return start;
}

StartOptions preset_start(const TrackingGains& gains, int n)
{
    StartOptions start = base_start(gains, n);
    start.search    = false;
    start.auto_trim = false;
    return start;
}

// Start, run to clk_out enabled, and hold. Fails with the reason.
bool reach_lock(Session& session, const StartOptions& start, Outcome& outcome,
                StartResult* result = nullptr)
{
    session.start(start);
    StartResult run = session.run_to_ready(start_limit_s);
    if (result)
        *result = run;
    if (run.cal_fail) {
        outcome.detail = format("cal_fail set at %.1f us", session.loop.time_s() * 1e6);
        return false;
    }
    if (!run.ready) {
        outcome.detail = format("clk_out not enabled within %.0f us, sequencer in ",
                                start_limit_s * 1e6);
        outcome.detail += step_name(session.step());
        return false;
    }
    double ready = session.loop.time_s();
    session.loop.run_until(ready + hold_check_s);
    PhaseCheck check = session.check_phase(lock_check_cycles);
    if (!check.locked || session.slipped_since(ready)) {
        outcome.detail = format("not held in lock after clk_out enable (rms %.1f ps, slope %.1f ppm)",
                                check.rms_s * 1e12, check.slope_ppm);
        return false;
    }
    return true;
}

// Shifts the base period so N times the reference falls exactly on the
// given fine code of the preset band, at two trim units
DcoCode place_target(Params& params, int n, int fine)
{
    DcoCode code = preset_code(params, n, 0b0011);
    Random unused(0);
    Dco dco(params, unused, false);
    double target = 1.0 / (params.ref_hz * n);
    params.period_base_s += target - dco.settled_period_s(DcoCode{code.coarse, fine, 0, 0b0011});
    return code;
}

bool loss_flagged(Session& session)
{
    return session.status() & reg::status_loss;
}

// Clears the sticky loss-of-lock bit and waits for the write to land
void clear_loss(Session& session)
{
    session.loop.logic().write(reg::status, reg::status_loss);
    session.loop.run_until(session.loop.time_s() + 3.0 / session.loop.params().ref_hz);
}

// ------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------

Outcome cold_start(const Params& params, const TrackingGains& gains, int n, std::uint64_t seed)
{
    Outcome outcome;
    Session session(params, seed);
    StartResult result;
    if (!reach_lock(session, base_start(gains, n), outcome, &result))
        return outcome;
    double time = result.ready_s - result.enable_s;
    DcoCode code = session.loop.core_code();
    outcome.detail = format("locked in %.1f us at coarse %.0f fine %.0f, trim units %.0f", time * 1e6,
                            code.coarse, code.fine, __builtin_popcount(code.trim));
    outcome.pass = time <= lock_budget_s;
    if (!outcome.pass)
        outcome.detail += ", over 60 us";
    return outcome;
}

// The target sits exactly at the frequency of the coarse code under test
// with fine 128, so its decision is a coin toss
Outcome coarse_near_miss(Params params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    const int n = 16;
    DcoCode code = place_target(params, n, 128);

    Session session(params, seed);
    int searched_fine = -1;
    session.loop.on_ref_rise = [&] {
        if (searched_fine < 0 && session.step() == Step::acquire)
            searched_fine = session.loop.outputs().code.fine;
    };
    if (!reach_lock(session, base_start(gains, n), outcome))
        return outcome;
    outcome.pass = searched_fine >= 20 && searched_fine <= 476;
    outcome.detail = format("boundary at coarse %.0f fine 128, search left fine %.0f, locked",
                            code.coarse, searched_fine);
    return outcome;
}

// Codes stuck 2% off: lock must never be declared nor clk_out enabled
Outcome lock_test_error(const Params& params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    Session session(params, seed);
    session.start(preset_start(gains, 16));
    bool locked = false, enabled = false;
    session.loop.on_ref_rise = [&] {
        locked  = locked || session.loop.outputs().lock;
        enabled = enabled || session.loop.outputs().out_en;
    };
    session.loop.run_until(2e-6);
    session.loop.dco().freeze_codes(true);
    session.loop.dco().set_offset(0.02);
    session.loop.run_until(80e-6);
    outcome.pass   = !locked && !enabled;
    outcome.detail = format("lock %.0f, clk_out %.0f over 80 us with the DCO 2%% fast", locked,
                            enabled);
    return outcome;
}

Outcome supply_step(const Params& params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    Session session(params, seed);
    if (!reach_lock(session, preset_start(gains, 16), outcome))
        return outcome;
    bool lost_before = loss_flagged(session);
    clear_loss(session);
    double from = session.loop.time_s();
    session.loop.dco().supply().add_step(from, supply_step_v);
    session.loop.run_until(from + supply_watch_s);
    bool slipped = session.slipped_since(from);
    bool lost    = loss_flagged(session);
    PhaseCheck check = session.check_phase(lock_check_cycles);
    outcome.pass   = !slipped && !lost && check.locked;
    outcome.detail = format("1%% step: slip %.0f, loss of lock %.0f (%.0f before the step), "
                            "locked after %.0f us", slipped, lost, lost_before, supply_watch_s * 1e6);
    outcome.detail += check.locked ? "" : ", not locked at the end";
    return outcome;
}

// Preset at fine 60, below the hop window, so a hop follows lock
Outcome band_hop(Params params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    const int n = 16;
    DcoCode code = place_target(params, n, 60);

    Session session(params, seed);
    StartOptions start = preset_start(gains, n);
    start.preset_coarse = code.coarse;
    start.preset_fine   = 60;
    bool lost_early = false;
    session.loop.on_ref_rise = [&] { lost_early = lost_early || loss_flagged(session); };
    if (!reach_lock(session, start, outcome))
        return outcome;
    session.loop.on_ref_rise = nullptr;
    double from = session.loop.time_s();
    session.loop.run_until(from + 40e-6);
    DcoCode after = session.loop.core_code();
    bool slipped = session.slipped_since(from - hold_check_s);
    bool lost    = loss_flagged(session) || lost_early;
    PhaseCheck check = session.check_phase(lock_check_cycles);
    outcome.pass = after.coarse == code.coarse - 1 && !slipped && !lost && check.locked
                && after.fine >= 64 && after.fine <= 448;
    outcome.detail = format("coarse %.0f to %.0f, fine now %.0f, slip %.0f", code.coarse,
                            after.coarse, after.fine, slipped);
    outcome.detail += format(", loss of lock %.0f", lost);
    return outcome;
}

// c_f 20% low makes the hop 300 LSB. The corner is moved so that the
// search lands near fine 90 or 390, and the temperature then moves fine
// towards the nearer end of the hop window, at a fifth of the slew of
// K_I, until it has passed that end by 20 LSB.
Outcome temperature_ramp(Params params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    const int n = 16;
    for (double& weight : params.period_fine_bit_s)
        weight *= 0.8;
    params.period_dsm_s *= 0.8;
    place_target(params, n, 90);
    double period = 1.0 / (params.ref_hz * n);

    Session session(params, seed);
    if (!reach_lock(session, base_start(gains, n), outcome))
        return outcome;

    Loop& loop = session.loop;
    DcoCode start_code = loop.core_code();
    double lsb        = params.period_fine_bit_s[0];
    double slew       = gains.ki * (936.0 + 240.0 * start_code.coarse) / (1 << 26) * params.ref_hz;
    double rate       = slew / 5.0 * lsb / period;
    bool   down       = start_code.fine < 256;
    double distance   = down ? start_code.fine - 64 + 20 : 448 - start_code.fine + 20;
    double travel     = (down ? 1.0 : -1.0) * distance * lsb / period;
    double from       = loop.time_s();
    double length     = std::fabs(travel) / rate;
    int coarse_changes = 0, last_coarse = start_code.coarse;
    double hop_s = -1.0, loss_s = -1.0;
    loop.on_ref_rise = [&] {
        double share = std::min(1.0, (loop.time_s() - from) / length);
        loop.dco().set_period_scale(1.0 + travel * share);
        if (loop.outputs().code.coarse != last_coarse) {
            coarse_changes++;
            last_coarse = loop.outputs().code.coarse;
            hop_s = loop.time_s() - from;
        }
        if (loss_s < 0.0 && loop.ref_index() % 16 == 0 && loss_flagged(session))
            loss_s = loop.time_s() - from;
    };
    loop.run_until(from + length + 20e-6);
    bool slipped = session.slipped_since(from);
    bool lost    = loss_flagged(session);
    outcome.pass = coarse_changes == 1 && !slipped && !lost;
    outcome.detail = format("%.0f band changes over %.0f us from fine %.0f, fine now %.0f",
                            coarse_changes, length * 1e6, start_code.fine, loop.core_code().fine);
    outcome.detail += format(", slip %.0f, loss of lock %.0f", slipped, lost);
    if (hop_s >= 0.0)
        outcome.detail += format(", hop at %.0f us", hop_s * 1e6);
    if (loss_s >= 0.0)
        outcome.detail += format(", loss first seen at %.0f us", loss_s * 1e6);
    return outcome;
}

// A DCO three times too slow cannot reach 800 MHz at any code
Outcome calibration_fails(Params params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    params.period_base_s *= 3.0;
    Session session(params, seed);
    session.start(base_start(gains, 16));
    bool enabled = false;
    session.loop.on_ref_rise = [&] { enabled = enabled || session.loop.outputs().out_en; };
    session.loop.run_until(90e-6, [&] { return session.loop.outputs().cal_fail; });
    bool failed = session.loop.outputs().cal_fail;
    double when = session.loop.time_s();
    session.loop.run_until(when + 20e-6);
    outcome.pass   = failed && !enabled;
    outcome.detail = format("cal_fail %.0f at %.1f us, clk_out enabled %.0f", failed, when * 1e6,
                            enabled);
    return outcome;
}

// Trim units a few tenths of a percent apart, so every trim step moves
// the frequency and the loop re-acquires
Outcome trim_change(Params params, const TrackingGains& gains, std::uint64_t seed)
{
    Outcome outcome;
    params.trim_ratio_s_per_s[0] = 1.003;
    params.trim_ratio_s_per_s[2] = 0.9975;
    params.trim_ratio_s_per_s[3] = 1.002;
    Session session(params, seed);
    StartOptions start = preset_start(gains, 16);
    start.auto_trim = true;
    bool early = false;
    session.loop.on_ref_rise = [&] {
        early = early || (session.loop.outputs().out_en && session.step() != Step::ready);
    };
    if (!reach_lock(session, start, outcome))
        return outcome;
    bool done = session.status() & reg::status_trim_done;
    bool lost = loss_flagged(session);
    outcome.pass   = done && !lost && !early;
    outcome.detail = format("trim_done %.0f, loss of lock %.0f, clk_out before ready %.0f, trim units %.0f",
                            done, lost, early, __builtin_popcount(session.loop.core_code().trim));
    return outcome;
}

// bb forced to alternate every 60 cycles with K_P at its largest and no
// K_I. The settled-path frequency of the FLL, averaged over the flips,
// gives the delay from the bb sample to 63% of the step.
Outcome latency(const Params& params, const TrackingGains& gains, int n, double limit_cycles, std::uint64_t seed)
{
    Outcome outcome;
    Session session(params, seed);
    if (!reach_lock(session, preset_start(gains, n), outcome))
        return outcome;

    Loop& loop = session.loop;
    double period = loop.reference().period_s();
    loop.logic().write(reg::gain, 255 << 8);
    loop.run_until(loop.time_s() + 2e-6);

    std::vector<double> time, frequency;
    loop.on_osc_edge = [&] {
        time.push_back(loop.time_s());
        frequency.push_back(loop.dco().fll_frequency_hz());
    };
    std::vector<double> samples;
    const int half = 60, flips = 40;
    int cycle = 0, level = 1;
    loop.force_bb(level);
    loop.on_ref_rise = [&] {
        if (++cycle % half == 0 && static_cast<int>(samples.size()) < flips) {
            level = 1 - level;
            loop.force_bb(level);
            samples.push_back(loop.time_s() + 0.5 * period);
        }
    };
    loop.run_until(loop.time_s() + (flips + 2) * half * period);
    loop.force_bb(-1);
    loop.on_osc_edge = nullptr;
    loop.on_ref_rise = nullptr;

    auto value_at = [&](double t) {
        size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        return frequency[i == 0 ? 0 : i - 1];
    };
    auto mean_between = [&](double a, double b) {
        double sum = 0.0;
        int count = 0;
        for (double t = a; t < b; t += 1e-9, count++)
            sum += value_at(t);
        return sum / count;
    };

    const double step = 0.5e-9;
    const int points = static_cast<int>(15 * period / step);
    std::vector<double> response(points, 0.0);
    for (double sample : samples) {
        double before = mean_between(sample - 40 * period, sample);
        double after  = mean_between(sample + 15 * period, sample + 55 * period);
        for (int i = 0; i < points; i++)
            response[i] += (value_at(sample + i * step) - before) / (after - before) / samples.size();
    }
    double delay = -1.0;
    for (int i = 0; i < points; i++)
        if (response[i] >= 1.0 - std::exp(-1.0)) {
            delay = i * step / period;
            break;
        }
    outcome.pass   = delay > 0.0 && delay <= limit_cycles;
    outcome.detail = format("bb sample to 63%% of the frequency step %.2f ref cycles, limit %.0f",
                            delay, limit_cycles);
    return outcome;
}

}  // namespace

// ------------------------------------------------------------------------
// All cases
// ------------------------------------------------------------------------

int run_cases(const std::string& folder, std::uint64_t seed, const std::string& only)
{
    Params tt   = load_params(folder + "/design_tt.params");
    Params slow = load_params(folder + "/design_slow.params");
    Params fast = load_params(folder + "/design_fast.params");
    TrackingGains tt_gains   = tracking_gains(tt);
    TrackingGains slow_gains = tracking_gains(slow);
    TrackingGains fast_gains = tracking_gains(fast);
    std::printf("# logic cases, seed %llu, register settings before enable: the tracking gains "
                "of each corner's file, the rest at reset\n", static_cast<unsigned long long>(seed));
    for (const auto& [params, gains] : {std::pair{&tt, &tt_gains}, {&slow, &slow_gains}, {&fast, &fast_gains}})
        std::printf("# %s: K_P %d, K_I %d, K_P beta T_ref %.2f ps against a walk of %.2f ps\n",
                    params->corner.c_str(), gains->kp, gains->ki, gains->step_s * 1e12,
                    gains->walk_s * 1e12);

    struct Case {
        std::string             name;
        std::function<Outcome()> body;
    };
    std::vector<Case> cases;
    for (const auto& [params, gains] : {std::pair{&tt, &tt_gains}, {&slow, &slow_gains}, {&fast, &fast_gains}})
        for (int n : {8, 12, 16})
            cases.push_back({"cold_start_" + params->corner + "_n" + std::to_string(n),
                             [=] { return cold_start(*params, *gains, n, seed + n); }});
    cases.push_back({"coarse_near_miss", [&] { return coarse_near_miss(tt, tt_gains, seed); }});
    cases.push_back({"lock_test_2pct", [&] { return lock_test_error(tt, tt_gains, seed); }});
    cases.push_back({"supply_step_in_lock", [&] { return supply_step(tt, tt_gains, seed); }});
    cases.push_back({"band_hop_in_lock", [&] { return band_hop(tt, tt_gains, seed); }});
    cases.push_back({"temperature_ramp_cf_low", [&] { return temperature_ramp(tt, tt_gains, seed); }});
    cases.push_back({"calibration_fails", [&] { return calibration_fails(tt, tt_gains, seed); }});
    cases.push_back({"trim_change_in_lock", [&] { return trim_change(tt, tt_gains, seed); }});
    cases.push_back({"latency_tt_n16", [&] { return latency(tt, tt_gains, 16, 3.0, seed); }});
    cases.push_back({"latency_slow_n8", [&] { return latency(slow, slow_gains, 8, 5.0, seed); }});

    int failures = 0;
    for (const Case& test : cases) {
        if (!only.empty() && test.name.find(only) == std::string::npos)
            continue;
        Outcome outcome;
        try {
            outcome = test.body();
        } catch (const std::exception& error) {
            outcome.pass   = false;
            outcome.detail = std::string("error: ") + error.what();
        }
        failures += !outcome.pass;
        std::printf("case %-26s %s  %s\n", test.name.c_str(), outcome.pass ? "PASS" : "FAIL",
                    outcome.detail.c_str());
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    return failures;
}

}  // namespace model
