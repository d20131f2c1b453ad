// ------------------------------------------------------------------------
// gains.cpp  Loop gain search and bb run lengths in lock
// ------------------------------------------------------------------------

#include "gains.h"

#include "figures.h"
#include "session.h"
#include "tracking.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <vector>

namespace model {

namespace {

const int    window_cycles = 256;
const double record_s      = 2e-3;
const int    widest_field  = 63;    // in-lock run limit field, units of 2 cycles
const int    widest_run    = 2 * widest_field;
const double gain_grid[]   = {0.8, 1.0, 1.2};   // of the walk gain

// Shares of the walk gain tried for the final gains, nearest first
const double choice_grid[] = {1.0, 0.9, 1.1, 0.8, 1.2, 0.7, 1.3, 0.6, 1.4, 0.5};

}  // namespace

int print_run_lengths(const Params& params, std::uint64_t seed, int kp, int ki)
{
    int failures = 0;
    std::printf("# bb run lengths in tracking, corner %s, seed %llu\n", params.corner.c_str(),
                static_cast<unsigned long long>(seed));
    for (int n : {8, 12, 16}) {
        Session session(params, seed + n);
        StartOptions start;
        start.n         = n;
        start.kp        = kp;
        start.ki        = ki;
        start.search    = false;
        start.auto_trim = false;
        start.run_limit = widest_field;
        session.start(start);

        Loop& loop = session.loop;
        bool tracking = loop.run_until(100e-6, [&] { return session.step() == Step::lock; });
        if (!tracking) {
            failures++;
            std::printf("# N = %d did not reach tracking\n", n);
            continue;
        }
        loop.run_until(loop.time_s() + 5e-6);
        loop.record_bb = true;
        loop.bb_samples.clear();
        double from = loop.time_s();
        loop.run_until(from + record_s);
        if (!session.check_phase(lock_check_cycles).locked || session.slipped_since(from)) {
            failures++;
            std::printf("# N = %d not locked over the record\n", n);
            continue;
        }

        // Runs, and the longest run in each window
        const auto& bb = loop.bb_samples;
        std::vector<int> histogram(widest_run + 2, 0);
        std::vector<int> window_longest;
        int run = 1, longest = 0, longest_all = 0;
        for (size_t i = 1; i < bb.size(); i++) {
            if (bb[i] == bb[i - 1]) {
                run++;
            } else {
                histogram[std::min(run, widest_run + 1)]++;
                run = 1;
            }
            longest = std::max(longest, run);
            longest_all = std::max(longest_all, run);
            if (i % window_cycles == 0) {
                window_longest.push_back(longest);
                longest = run;
            }
        }

        auto share_over = [&](int limit) {
            int over = 0;
            for (int value : window_longest)
                over += value > limit;
            return double(over) / window_longest.size();
        };
        int limit = 0;
        while (limit < 255 && share_over(limit) > 0.01)
            limit++;
        std::printf("run_longest_n%d = %d  # over %zu cycles\n", n, longest_all, bb.size());
        std::printf("run_limit_1pct_n%d = %d  # exceeded in at most 1%% of %zu windows of 256\n", n,
                    limit, window_longest.size());
        std::printf("run_share_over_%d_n%d = %.4f  # windows with a run beyond the widest field value\n",
                    widest_run, n, share_over(widest_run));
        std::printf("# N = %d run histogram:", n);
        for (int length = 1; length <= std::min(longest_all, widest_run); length++)
            std::printf(" %d:%d", length, histogram[length]);
        std::printf("\n");
        std::fflush(stdout);
    }
    return failures;
}

int print_gain_search(const Params& params, std::uint64_t seed)
{
    int failures = 0;
    std::printf("# jitter transfer against K_P, K_I = K_P / 128, corner %s\n", params.corner.c_str());
    for (double share : gain_grid) {
        // K_I = K_P / 128, as ki counts 64 times finer than kp
        int kp = static_cast<int>(std::lround(share * tracking_gains(params).kp));
        int ki = kp / 2;
        for (int n : {8, 16}) {
            FigureOptions options;
            options.kp        = kp;
            options.ki        = ki;
            options.run_limit  = widest_field;
            JtfResult jtf = measure_jtf(params, n, seed + n, options, 5e-12);
            if (!jtf.ok) {
                failures++;
                std::printf("# kp %d ki %d N = %d failed: %s\n", kp, ki, n, jtf.failure.c_str());
                continue;
            }
            std::printf("gain_kp%d_ki%d_n%d: bandwidth %.3f MHz, peaking %.2f dB:", kp, ki, n,
                        jtf.bandwidth_hz / 1e6, jtf.peaking_db);
            for (const JtfPoint& point : jtf.points)
                std::printf(" %.2g:%.1f", point.frequency_hz / 1e6, point.gain_db);
            std::printf("\n");
            std::fflush(stdout);
        }
    }
    return failures;
}

GainChoice choose_gains(const Params& params, std::uint64_t seed)
{
    const TrackingGains walk = tracking_gains(params);
    GainChoice best{};
    double best_margin = -1e300;
    for (double share : choice_grid) {
        GainChoice trial{};
        trial.kp    = std::max(2, static_cast<int>(std::lround(share * walk.kp)));
        trial.ki    = trial.kp / 2;
        trial.share = static_cast<double>(trial.kp) / walk.kp;
        FigureOptions options;
        options.seed = seed;
        options.kp   = trial.kp;
        options.ki   = trial.ki;
        bool locked  = true;
        trial.least_hz = 1e300;
        for (int n : jtf_divide_ratios) {
            const JtfResult jtf = measure_jtf(params, n, jtf_seed(seed, n), options, jtf_amplitude_s);
            if (!jtf.ok) {
                locked = false;
                break;
            }
            trial.least_hz    = std::min(trial.least_hz, jtf.bandwidth_hz);
            trial.greatest_hz = std::max(trial.greatest_hz, jtf.bandwidth_hz);
            trial.peaking_db  = std::max(trial.peaking_db, jtf.peaking_db);
        }
        if (!locked)
            continue;
        const double margin = std::min(trial.least_hz / jtf_low_hz - 1.0, 1.0 - trial.greatest_hz / jtf_high_hz);
        trial.kept = margin >= jtf_margin && trial.peaking_db <= jtf_peaking_db;
        if (trial.kept)
            return trial;
        if (margin > best_margin) {
            best_margin = margin;
            best        = trial;
        }
    }
    if (best_margin == -1e300)
        throw std::runtime_error("no gain near the walk keeps the loop locked through the jitter transfer");
    return best;
}

}  // namespace model
