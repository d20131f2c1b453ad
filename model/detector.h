// ------------------------------------------------------------------------
// detector.h  Bang-bang phase and frequency detector
// ------------------------------------------------------------------------

#pragma once

#include "noise.h"
#include "params.h"

namespace model {

// Tri-state flags for ref and fb: the first edge raises its flag, the
// second decides and clears both. bb is high when ref leads fb, and inside
// the metastable region it is high with probability
// Phi((t_fb - t_ref + offset) / sigma).
//
// As in the bbpfd, a ref flag raised while the counter holds fb stays up,
// so the first fb edge after a restart is compared with a stale ref edge.
class Detector {
public:
    struct Decision {
        bool   made = false;
        bool   bb   = false;
        double time_s = 0.0;
    };

    Detector(const Params& params, Random& random) : params_(params), random_(random) {}

    Decision ref_edge(double time_s);
    Decision fb_edge(double time_s);

    // Drops both flags, as a detector cleared while the counter is held
    // would. The bbpfd has no such input, so only what-if runs use it.
    void clear() { ref_flag_ = fb_flag_ = false; }

    bool   bb() const { return bb_; }
    double last_error_s() const { return last_error_s_; }

private:
    Decision decide(double ref_s, double fb_s, double later_s);

    const Params& params_;
    Random&       random_;
    bool   ref_flag_ = false;
    bool   fb_flag_  = false;
    double ref_s_    = 0.0;
    double fb_s_     = 0.0;
    bool   bb_       = false;
    double last_error_s_ = 0.0;
};

}  // namespace model
