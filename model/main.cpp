// ------------------------------------------------------------------------
// main.cpp  Command line of the loop model
// ------------------------------------------------------------------------

#include "design.h"
#include "loop.h"
#include "params.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

using namespace model;

namespace {

int usage()
{
    std::fprintf(stderr, "usage: suitra_model run --params FILE [--seed N] [--n N] [--coarse C] [--fine F] [--noiseless]\n");
    return 2;
}

int run_preset(const Params& params, unsigned long seed, bool noise, int n, int coarse, int fine)
{
    LoopOptions options;
    options.seed = seed;
    options.noise = noise;
    Loop loop(params, options);
    std::printf("seed = %lu\n", seed);

    // Preset codes, then the codes held while the FLL starts
    loop.logic().write(3, (3 << 5) | coarse);
    loop.logic().write(4, fine);
    loop.logic().write(0, 0x8800 | 1 | (n << 1) | 0x100);
    loop.at(4e-6, [&loop, n] { loop.logic().write(0, 0x8800 | 1 | (n << 1)); });
    loop.run_until(40e-6);

    // Phase error of the last cycles
    double sum = 0, square = 0;
    int count = 0;
    for (const FbEdge& edge : loop.fb_edges) {
        if (edge.time_s < 30e-6)
            continue;
        double error = edge.time_s - loop.reference().nominal_s(edge.ref_index);
        sum += error;
        square += error * error;
        count++;
    }
    double mean = sum / count;
    std::printf("fb edges = %zu\nmean_error_ps = %.3f\nrms_error_ps = %.3f\n",
                loop.fb_edges.size(), mean * 1e12,
                std::sqrt(square / count - mean * mean) * 1e12);
    std::printf("code = %d %d\n", loop.core_code().coarse, loop.core_code().fine);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty())
        return usage();

    if (args[0] == "design") {
        if (args.size() != 3 || args[1] != "--corner")
            return usage();
        try {
            std::fputs(design_params(args[2]).c_str(), stdout);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "suitra_model: %s\n", error.what());
            return 1;
        }
        return 0;
    }


    std::string params_path;
    unsigned long seed = 1;
    int n = 16, coarse = 2, fine = 247;
    bool noise = true;
    for (size_t i = 1; i < args.size(); i++) {
        if (args[i] == "--noiseless") {
            noise = false;
            continue;
        }
        if (i + 1 >= args.size())
            return usage();
        if (args[i] == "--params") params_path = args[i + 1];
        else if (args[i] == "--seed") seed = std::stoul(args[i + 1]);
        else if (args[i] == "--n") n = std::stoi(args[i + 1]);
        else if (args[i] == "--coarse") coarse = std::stoi(args[i + 1]);
        else if (args[i] == "--fine") fine = std::stoi(args[i + 1]);
        else return usage();
        i++;
    }
    try {
        Params params = load_params(params_path);
        if (args[0] == "run")
            return run_preset(params, seed, noise, n, coarse, fine);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "suitra_model: %s\n", error.what());
        return 1;
    }
    return usage();
}
