// ------------------------------------------------------------------------
// tracking.h  Tracking gains from the DCO's random walk
// ------------------------------------------------------------------------

#pragma once

#include "params.h"

namespace model {

struct TrackingGains {
    int    kp;            // GAIN register fields
    int    ki;
    double walk_s;        // rms timing walk of the free DCO over one reference period
    double step_s;        // K_P beta T_ref of the chosen kp
    int    coarse;        // band of the output frequency the gains were taken at
};

// FLL crossover, 0.35 over the 10 to 90% rise of the fitted step
double fll_crossover_hz(const Params& params);

// rms change of the DCO's timing error over one reference period at N
// from the FLL's noise
double reference_walk_s(const Params& params, int n);

// K_P beta T_ref of one kp count, in the band that holds N times f_ref
double kp_step_s(const Params& params, int n, int* coarse = nullptr);

// kp set so that K_P beta T_ref is nearest the walk at N = 16, and
// K_I = K_P / 128
TrackingGains tracking_gains(const Params& params);

}  // namespace model
