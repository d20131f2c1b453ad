// ------------------------------------------------------------------------
// dco.h  DCO code steps: schedule, bit weights, lag and supply residue
// ------------------------------------------------------------------------

#pragma once

#include "table.h"

#include <iosfwd>
#include <string>
#include <vector>

namespace fit {

// Design values of the switched-capacitor core, at the kit's typical
// capacitance (architecture, sections 3.2 and 3.3)
struct CoreDesign {
    double unit_resistor_ohm = 3200.0;
    double fixed_f           = 1.67e-12;
    double coarse_unit_f     = 0.60e-12;
    double fine_unit_f       = 2.5e-15;
    double reservoir_f       = 30e-12;
};

// Corner scale read from a kit resistor and capacitor
struct CornerScale {
    double unit_resistor_ohm;
    double capacitance_scale;
};

struct Code {
    int coarse = 0;
    int fine   = 0;
    int dsm    = 0;
};

struct Segment {
    std::string label;      // base, dsm, fine0..fine8, coarse0..coarse4, return, supply
    double      start_s;
    double      end_s;
    Code        code;
    int         rsel;
    double      vdd_v;
};

struct Schedule {
    std::vector<Segment> segments;
    double               frequency_low_hz;   // codes predicted below this are not run
    double               frequency_high_hz;
};

// Output frequency predicted at m = 2 from f = 8/(R_u C_sub)
double predicted_frequency_hz(const CoreDesign& design, const CornerScale& scale, const Code& code);

// rsel as the logic sets it from N = f / 50 MHz
int rsel_for(double frequency_hz);

struct PlanOptions {
    double first_s     = 150e-9;   // from the initial state to the first window
    double segment_s   = 80e-9;
    double supply_s    = 80e-9;
    double supply_step = 0.05;     // fraction of vdd in the last segment
    double target_hz   = 800e6;
    double low_hz      = 400e6;
    double high_hz     = 900e6;
    std::vector<std::string> bits;   // labels to run, in order; empty runs every bit
};

// Base code near the target, then one segment a bit with that bit toggled,
// and a supply step with the last code frozen where supply_s is above zero.
// A bit whose code leaves the ring's range is not run.
Schedule plan_schedule(const CoreDesign& design, const CornerScale& scale, double vdd_v,
                       const PlanOptions& options);

void write_schedule(std::ostream& out, const Schedule& schedule);
Schedule read_schedule(const std::string& path);

// PWL sources with 30 ps edges through 1 kohm for every code line, rsel,
// the fixed controls and the supply
void write_sources(std::ostream& out, const Schedule& schedule, double vdd_v);

struct SettleRule {
    std::size_t window_cycles = 16;     // tap8 periods averaged at a segment's end
    double      tolerance     = 0.03;   // drift allowed, as a fraction of the step
    double      floor         = 1e-4;   // drift always allowed, as a fraction of the period
    bool        keep_unsettled = false; // an unsettled segment refuses the fit instead of throwing
};

struct SegmentResult {
    std::string label;
    double      period_s;     // output period, s
    double      drift_s;      // last pair of tap8 periods against the pair before, per output period
    double      control_v;    // mean control voltage over the window
    bool        settled;
};

// After the dead time the FLL takes `jump` of a code step as an exponential
// of time constant fast_lag_s (0: at once) and the rest as one of lag_s,
// in frequency. A negative jump is a fast pole in series with the lag.
struct StepResponse {
    double delay_s;
    double jump;
    double fast_lag_s;
    double lag_s;
    double settled;       // settled step against the step to the segment's last window
    double residual;      // rms misfit of the tap8 samples, as a fraction of the step
    double worst;         // largest misfit of one sample, as a fraction of the step
    double overshoot;     // peak beyond the settled step, as a fraction of it
};

// A step whose fitted shape misses any tap8 sample by more than this share
// of the step is not taken. It equals the drift that the settling rule
// accepts at a segment's end, so a larger misfit is a shape the model does
// not have (a third time constant or ringing).
constexpr double step_residual_bound = 0.03;

class PoorStepFit : public Error {
public:
    using Error::Error;
};

struct DcoFit {
    std::vector<SegmentResult> segments;
    double                     period_base_s;
    double                     coarse_bit_s[5];
    bool                       coarse_measured[5];
    bool                       coarse_from_design;   // no coarse bit run: C_u / c_f fine cells
    double                     fine_bit_s[9];
    bool                       fine_measured[9];
    double                     dsm_s;
    bool                       dsm_measured;
    StepResponse               step;
    bool                       step_refused;   // worst misfit beyond step_residual_bound, or unsettled
    std::string                unsettled;      // first segment that did not settle, if kept
    std::string                step_label;
    double                     residue_per_v;
    bool                       residue_measured;   // the schedule ends on a supply step
    double                     base_control_v;
    bool                       bits_run;       // false: base and supply only
    double                     target_control_v;   // control at the target, from the code segments
};

// Output period = tap8 period / 8. A segment that does not settle, a
// stopped oscillator or a control at a rail throws. A step shape beyond
// step_residual_bound is returned with step_refused set, so that its best
// values still reach the loop bench. A schedule of base and
// supply alone gives the residue only.
DcoFit fit_dco(const Schedule& schedule, const Table& table, const std::string& tap_column,
               const std::string& control_column, double threshold_v, const SettleRule& rule,
               double target_hz = 800e6);

// Dead time, jump, fast lag, lag and settled step fitted to the mean frequency of
// every tap8 period from the one that holds the step to end_s. Periods are
// tap8 periods. A sample missed by more than residual_bound throws
// PoorStepFit.
StepResponse fit_step(const std::vector<double>& edges, double step_s, double end_s,
                      double period_before_s, double period_after_s,
                      double residual_bound = step_residual_bound);

// Settling of a code step, read on the mean frequency over sliding windows
// of `window` whole tap8 periods from the first edge after the step. A
// window's mean is taken at its centre.
struct StepSettling {
    double settle_s;        // step to the centre of the first window from which every window stays in the band
    double overshoot;       // peak beyond the final frequency, as a fraction of the step
    double final_hz;        // tap8, mean of the segment's last two windows
    double before_hz;       // tap8, before the step
    double final_drift;     // last window against the one before it, fraction of f
};

// One tap8 period carries about 50 ppm of numerical noise at a 20 ps time
// step and a window of four about 25 ppm, so the band is read on windows
// of four and the last two windows may differ by the band itself.
struct SettlingRule {
    std::size_t window = 4;       // tap8 periods a window
    double      band   = 100e-6;  // fraction of the final frequency
    std::size_t after  = 0;       // windows inside the band before the last two, at least
};

// Throws when the segment holds too few periods, the last two windows
// differ by more than the band, or the band is left within `after` windows
// of the final two.
StepSettling settle_step(const std::vector<double>& edges, double step_s, double end_s,
                         double before_hz, const SettlingRule& rule = SettlingRule());

}  // namespace fit
