// ------------------------------------------------------------------------
// main.cpp  Command line of the loop model
// ------------------------------------------------------------------------

#include "cases.h"
#include "design.h"
#include "figures.h"
#include "gains.h"
#include "loop.h"
#include "params.h"
#include "session.h"
#include "tracking.h"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace model;

namespace {

int usage()
{
    std::fprintf(stderr,
                 "usage: suitra_model figures --params FILE [--seed N] [--kp K --ki K] [--first-gear G]\n"
                 "                        [--gear-length L] [--core]\n"
                 "       suitra_model cases --cases FOLDER [--seed N] [--only NAME]\n"
                 "       suitra_model gains|runs --params FILE [--seed N]\n"
                 "       suitra_model tracking --params FILE\n"
                 "       suitra_model step --params FILE [--n N] [--step-ps P] [--seed N] [--noiseless]\n"
                 "       suitra_model design --corner tt|slow|fast\n"
                 "       suitra_model run --params FILE [--seed N] [--n N] [--us T] [--noiseless]\n"
                 "                        [--first-gear G] [--write ADDRESS=VALUE] [--clear-detector]\n"
                 "                        [--preset]\n");
    return 2;
}

// Cold start with every sequencer step and code change printed
int run_trace(const Params& params, const LoopOptions& options, int n, double limit_s,
              const std::vector<std::pair<int, int>>& writes, bool preset, int first_gear)
{
    Session session(params, options);
    std::printf("seed = %llu\n", static_cast<unsigned long long>(options.seed));
    StartOptions start;
    start.n = n;
    if (preset) {
        start.search    = false;
        start.auto_trim = false;
    }
    start.first_gear = first_gear;
    for (const auto& write : writes)
        session.loop.logic().write(write.first, write.second);
    session.start(start);

    Loop& loop = session.loop;
    Step last_step = Step::off;
    DcoCode last_code;
    loop.on_ref_rise = [&] {
        Step step = session.step();
        DcoCode code = loop.outputs().code;
        bool changed = step != last_step || code.coarse != last_code.coarse
                    || code.trim != last_code.trim;
        if (changed || loop.ref_index() % 100 == 0) {
            double error = 0.0;
            if (!loop.fb_edges.empty()) {
                const FbEdge& edge = loop.fb_edges.back();
                error = edge.time_s - loop.reference().nominal_s(edge.ref_index);
            }
            std::printf("%9.3f us  %-10s coarse %2d fine %3d trim %x  f %9.4f MHz  "
                        "error %10.1f ps  status %04x\n",
                        loop.time_s() * 1e6, step_name(step), code.coarse, code.fine, code.trim,
                        loop.dco().frequency_hz() / 1e6, error * 1e12, session.status());
        }
        last_step = step;
        last_code = code;
    };
    loop.run_until(limit_s);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty())
        return usage();
    const std::string command = args[0];

    // Options
    std::string params_path, folder, only, corner;
    unsigned long seed = 1;
    int n = 16, first_gear = -1, gear_length = -1, kp = -1, ki = -1;
    double limit_us = 100.0, step_ps = 200.0;
    bool noise = true, clear = false, preset = false, core = false;
    std::vector<std::pair<int, int>> writes;
    for (size_t i = 1; i < args.size(); i++) {
        const std::string& option = args[i];
        if (option == "--noiseless") { noise = false; continue; }
        if (option == "--clear-detector") { clear = true; continue; }
        if (option == "--preset") { preset = true; continue; }
        if (option == "--core") { core = true; continue; }
        if (i + 1 >= args.size())
            return usage();
        const std::string& value = args[++i];
        if (option == "--params") params_path = value;
        else if (option == "--cases") folder = value;
        else if (option == "--only") only = value;
        else if (option == "--corner") corner = value;
        else if (option == "--seed") seed = std::stoul(value);
        else if (option == "--n") n = std::stoi(value);
        else if (option == "--first-gear") first_gear = std::stoi(value);
        else if (option == "--gear-length") gear_length = std::stoi(value);
        else if (option == "--kp") kp = std::stoi(value);
        else if (option == "--ki") ki = std::stoi(value);
        else if (option == "--us") limit_us = std::stod(value);
        else if (option == "--step-ps") step_ps = std::stod(value);
        else if (option == "--write") {
            size_t equals = value.find('=');
            if (equals == std::string::npos)
                return usage();
            writes.push_back({std::stoi(value.substr(0, equals)),
                              std::stoi(value.substr(equals + 1), nullptr, 0)});
        } else {
            return usage();
        }
    }

    try {
        if (command == "design") {
            std::fputs(design_params(corner).c_str(), stdout);
            return 0;
        }
        if (command == "cases") {
            if (folder.empty())
                return usage();
            run_cases(folder, seed, only);
            return 0;
        }

        if (params_path.empty())
            return usage();
        Params params = load_params(params_path);
        TrackingGains gains = tracking_gains(params);
        const bool kp_given = kp >= 0 && ki >= 0;
        if (!kp_given) {
            kp = gains.kp;
            ki = gains.ki;
        }
        if (command == "tracking" || command == "figures") {
            std::printf("tracking_walk_ps = %.3f  # DCO walk over one reference period at N = 16, "
                        "FLL noise through a pole at %.2f MHz\n", gains.walk_s * 1e12,
                        fll_crossover_hz(params) / 1e6);
            std::printf("tracking_kp = %d  # K_P beta T_ref %.3f ps at coarse %d, K_I %d\n", gains.kp,
                        gains.step_s * 1e12, gains.coarse, gains.ki);
            std::printf("tracking_ki = %d\n", gains.ki);
            if (command == "tracking")
                return 0;

            // Final gains: nearest the walk with the jitter transfer's margins
            if (!kp_given) {
                const GainChoice choice = choose_gains(params, seed);
                kp = choice.kp;
                ki = choice.ki;
                std::printf("gain_kp = %d  # %.2f of the walk gain, K_P beta T_ref %.3f ps\n", kp,
                            choice.share, choice.share * gains.step_s * 1e12);
                std::printf("gain_ki = %d  # K_P / 128\n", ki);
                std::printf("gain_kept = %d  # bandwidth %.3f to %.3f MHz over N, peaking %.2f dB, "
                            "against %.2f to %.2f MHz and %.1f dB\n", choice.kept ? 1 : 0,
                            choice.least_hz / 1e6, choice.greatest_hz / 1e6, choice.peaking_db,
                            jtf_low_hz * (1 + jtf_margin) / 1e6, jtf_high_hz * (1 - jtf_margin) / 1e6,
                            jtf_peaking_db);
            }
            FigureOptions options;
            options.seed        = seed;
            options.kp          = kp;
            options.ki          = ki;
            options.first_gear  = first_gear;
            options.gear_length = gear_length;
            options.stretch     = !core;
            return print_figures(params, options) == 0 ? 0 : 1;
        }
        if (command == "step")
            return print_phase_step(params, n, step_ps * 1e-12, seed, noise);
        if (command == "runs")
            return print_run_lengths(params, seed, kp, ki) == 0 ? 0 : 1;
        if (command == "gains")
            return print_gain_search(params, seed) == 0 ? 0 : 1;
        if (command == "run")
            return run_trace(params, LoopOptions{seed, noise, clear}, n, limit_us * 1e-6, writes,
                             preset, first_gear);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "suitra_model: %s\n", error.what());
        return 1;
    }
    return usage();
}
