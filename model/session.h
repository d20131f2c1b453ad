// ------------------------------------------------------------------------
// session.h  Register-level runs of the closed loop
// ------------------------------------------------------------------------

#pragma once

#include "loop.h"

#include <string>
#include <vector>

namespace model {

// ------------------------------------------------------------------------
// Register map of the loop logic
// ------------------------------------------------------------------------

namespace reg {
const int ctrl   = 0;
const int nref   = 1;
const int gain   = 2;
const int code   = 3;
const int fine   = 4;
const int status = 5;
const int moncnt = 6;
const int ncnt   = 7;

const int ctrl_enable    = 1 << 0;
const int ctrl_auto_trim = 1 << 6;
const int ctrl_monitor   = 1 << 7;
const int ctrl_hold      = 1 << 8;
const int ctrl_restart   = 1 << 9;
const int ctrl_search    = 1 << 11;
const int ctrl_polarity  = 1 << 12;
const int ctrl_boost     = 4 << 13;

const int status_lock      = 1 << 0;
const int status_loss      = 1 << 1;
const int status_cal_fail  = 1 << 2;
const int status_trim_done = 1 << 3;
const int status_mon_valid = 1 << 4;
const int status_mon_fail  = 1 << 5;
}  // namespace reg

// Sequencer states as NCNT[15:12] reads them
enum class Step {
    off, hold, power, coarse, fine, hop, acquire, lock, trim, trim_count, ready, fail, count
};
const char* step_name(Step step);

// Register fields keep their reset values where negative
struct StartOptions {
    int  n             = 16;
    int  kp            = -1;
    int  ki            = -1;
    int  nref          = -1;
    int  run_limit     = -1;
    int  first_gear    = -1;
    int  gear_length   = -1;
    bool auto_trim     = true;
    bool search        = true;
    int  trim          = 0b0011;    // preset trim where the search is off
    int  preset_coarse = -1;        // codes from preset_code where negative
    int  preset_fine   = -1;
};

// Code whose settled period is nearest T_ref / N, in the band that puts
// fine nearest mid-range
DcoCode preset_code(const Params& params, int n, int trim);

struct StartResult {
    bool   ready    = false;
    bool   cal_fail = false;
    double enable_s = 0.0;
    double ready_s  = 0.0;
    double step_s[static_cast<int>(Step::count)] = {};
};

// The model's own lock test with noise, over 1024 cycles: one fb edge a
// cycle, phase error within 15 ps rms and 60 ps of its mean, and a
// frequency error from the slope under 10 ppm. The noiseless rule of 20 ps
// over 64 cycles fails a locked loop whose phase wanders 5 to 10 ps rms.
const int lock_check_cycles = 1024;

struct PhaseCheck {
    bool   locked    = false;
    double mean_s    = 0.0;
    double rms_s     = 0.0;
    double worst_s   = 0.0;
    double slope_ppm = 0.0;
    int    cycles    = 0;
};

class Session {
public:
    Session(const Params& params, std::uint64_t seed, bool noise = true);
    Session(const Params& params, const LoopOptions& options);

    Loop loop;

    int  ctrl_word(const StartOptions& options) const;
    void start(const StartOptions& options);

    // Runs the sequence to clk_out enabled, a calibration failure or the limit
    StartResult run_to_ready(double limit_s);

    Step step();
    int  status() { return loop.logic().read(reg::status); }

    PhaseCheck check_phase(int cycles) const;
    PhaseCheck check_phase_between(double from_s, double to_s) const;

    // A cycle slip shows as a phase error step of more than half a
    // reference period between consecutive fb edges
    bool slipped_since(double from_s) const;

    StartOptions options;

private:
    StartResult result_;
};

}  // namespace model
