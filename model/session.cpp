// ------------------------------------------------------------------------
// session.cpp  Register-level runs of the closed loop
// ------------------------------------------------------------------------

#include "session.h"

#include <cmath>
#include <stdexcept>

namespace model {

const char* step_name(Step step)
{
    static const char* names[] = {"off", "hold", "power", "coarse", "fine", "hop", "acquire",
                                  "lock", "trim", "trim_count", "ready", "fail"};
    int index = static_cast<int>(step);
    return index >= 0 && index < static_cast<int>(Step::count) ? names[index] : "unknown";
}

DcoCode preset_code(const Params& params, int n, int trim)
{
    Random unused(0);
    Dco dco(params, unused, false);
    double target = 1.0 / (params.ref_hz * n);
    DcoCode best{0, 0, 0, trim};
    double best_distance = 1e99;
    for (int coarse = 0; coarse < 32; coarse++) {
        DcoCode low{coarse, 0, 0, trim};
        double lsb = (dco.settled_period_s(DcoCode{coarse, 1, 0, trim})
                      - dco.settled_period_s(low));
        int fine = static_cast<int>(std::lround((target - dco.settled_period_s(low)) / lsb));
        if (fine < 0 || fine > 511)
            continue;
        double distance = std::fabs(fine - 256.0);
        if (distance < best_distance) {
            best_distance = distance;
            best = DcoCode{coarse, fine, 0, trim};
        }
    }
    if (best_distance > 256.0)
        throw std::runtime_error("no code reaches " + std::to_string(1e-6 / target) + " MHz");

    // Nearest code by the full bit-weight sum
    for (int step = 0; step < 3; step++)
        for (int fine : {best.fine - 1, best.fine + 1}) {
            if (fine < 0 || fine > 511)
                continue;
            DcoCode other = best;
            other.fine = fine;
            if (std::fabs(dco.settled_period_s(other) - target)
                < std::fabs(dco.settled_period_s(best) - target))
                best = other;
        }
    return best;
}

Session::Session(const Params& params, std::uint64_t seed, bool noise)
    : loop(params, LoopOptions{seed, noise, false})
{
}

Session::Session(const Params& params, const LoopOptions& options) : loop(params, options)
{
}

int Session::ctrl_word(const StartOptions& start) const
{
    int word = reg::ctrl_enable | (start.n << 1) | reg::ctrl_monitor | reg::ctrl_polarity
             | reg::ctrl_boost;
    if (start.auto_trim)
        word |= reg::ctrl_auto_trim;
    if (start.search)
        word |= reg::ctrl_search;
    return word;
}

void Session::start(const StartOptions& start)
{
    options = start;
    if (start.kp >= 0 && start.ki >= 0)
        loop.logic().write(reg::gain, (start.kp << 8) | start.ki);
    if (start.nref >= 0 || start.run_limit >= 0) {
        int value     = loop.logic().read(reg::nref);
        int run_limit = start.run_limit >= 0 ? start.run_limit : value >> 10;
        int nref      = start.nref >= 0 ? start.nref : value & 0x3ff;
        loop.logic().write(reg::nref, (run_limit << 10) | nref);
    }

    // Codes and gears share two registers, so both are written whole
    int code_value = loop.logic().read(reg::code);
    int fine_value = loop.logic().read(reg::fine);
    int coarse = code_value & 0x1f, trim = (code_value >> 5) & 0xf, fine = fine_value & 0x1ff;
    if (!start.search) {
        DcoCode code = preset_code(loop.params(), start.n, start.trim);
        coarse = start.preset_coarse >= 0 ? start.preset_coarse : code.coarse;
        trim   = start.trim;
        fine   = start.preset_fine >= 0 ? start.preset_fine : code.fine;
    }
    int gear_length = start.gear_length >= 0 ? start.gear_length : code_value >> 12;
    int first_gear  = start.first_gear >= 0 ? start.first_gear : (fine_value >> 9) & 7;
    loop.logic().write(reg::code, (gear_length << 12) | (code_value & 0x0e00) | (trim << 5) | coarse);
    loop.logic().write(reg::fine, (fine_value & 0xf000) | (first_gear << 9) | fine);
    loop.logic().write(reg::ctrl, ctrl_word(start));
}

Step Session::step()
{
    int value = (loop.logic().read(reg::ncnt) >> 12) & 0xf;
    return value < static_cast<int>(Step::count) ? static_cast<Step>(value) : Step::fail;
}

StartResult Session::run_to_ready(double limit_s)
{
    result_ = StartResult{};
    Step   last      = step();
    double last_s    = loop.time_s();
    bool   enabled   = false;

    auto watch = [&]() {
        const LogicOutputs& out = loop.outputs();
        if (!enabled && out.analog_en) {
            enabled = true;
            result_.enable_s = loop.time_s();
            last_s = loop.time_s();
        }
        Step now = step();
        if (now != last) {
            result_.step_s[static_cast<int>(last)] += loop.time_s() - last_s;
            last   = now;
            last_s = loop.time_s();
        }
        if (out.out_en && now == Step::ready) {
            result_.ready   = true;
            result_.ready_s = loop.time_s();
            return true;
        }
        if (out.cal_fail) {
            result_.cal_fail = true;
            return true;
        }
        return false;
    };
    loop.run_until(limit_s, watch);
    result_.step_s[static_cast<int>(last)] += loop.time_s() - last_s;
    return result_;
}

PhaseCheck Session::check_phase(int cycles) const
{
    PhaseCheck check;
    const auto& edges = loop.fb_edges;
    if (static_cast<int>(edges.size()) < cycles)
        return check;
    return check_phase_between(edges[edges.size() - cycles].time_s - 1e-12,
                               edges.back().time_s + 1e-12);
}

PhaseCheck Session::check_phase_between(double from_s, double to_s) const
{
    PhaseCheck check;
    std::vector<double> time, error;
    bool whole = true;
    std::int64_t previous = -1;
    for (const FbEdge& edge : loop.fb_edges) {
        if (edge.time_s < from_s || edge.time_s > to_s)
            continue;
        if (previous >= 0 && edge.ref_index != previous + 1)
            whole = false;
        previous = edge.ref_index;
        double nominal = loop.reference().nominal_s(edge.ref_index);
        time.push_back(nominal);
        error.push_back(edge.time_s - nominal);
    }
    int count = static_cast<int>(error.size());
    check.cycles = count;
    if (count < 8)
        return check;

    double mean_t = 0.0, mean_e = 0.0;
    for (int i = 0; i < count; i++) {
        mean_t += time[i] / count;
        mean_e += error[i] / count;
    }
    double cross = 0.0, spread = 0.0, square = 0.0, worst = 0.0;
    for (int i = 0; i < count; i++) {
        cross  += (time[i] - mean_t) * (error[i] - mean_e);
        spread += (time[i] - mean_t) * (time[i] - mean_t);
        square += (error[i] - mean_e) * (error[i] - mean_e);
        worst   = std::max(worst, std::fabs(error[i] - mean_e));
    }
    check.mean_s    = mean_e;
    check.rms_s     = std::sqrt(square / count);
    check.worst_s   = worst;
    check.slope_ppm = cross / spread * 1e6;

    // One fb edge in every reference cycle
    check.locked = whole && check.rms_s <= 15e-12 && worst <= 60e-12
                && std::fabs(check.slope_ppm) < 10.0;
    return check;
}

bool Session::slipped_since(double from_s) const
{
    double half = 0.5 * loop.reference().period_s();
    const FbEdge* previous = nullptr;
    for (const FbEdge& edge : loop.fb_edges) {
        if (edge.time_s < from_s)
            continue;
        if (previous && edge.ref_index != previous->ref_index + 1)
            return true;
        if (previous) {
            double step = (edge.time_s - loop.reference().nominal_s(edge.ref_index))
                        - (previous->time_s - loop.reference().nominal_s(previous->ref_index));
            if (std::fabs(step) > half)
                return true;
        }
        previous = &edge;
    }
    return false;
}

}  // namespace model
