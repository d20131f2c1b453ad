// ------------------------------------------------------------------------
// divider.h  div2, programmable counter and tap8 divider
// ------------------------------------------------------------------------

#pragma once

namespace model {

// Driven by the rising osc edges. tap8 is a free-running divide-by-four of
// div2. The counter is held while restart is high and starts at the div2
// edge that samples restart low, so fb rises on the Nth osc edge after
// it. Odd N is retimed on osc, so every fb edge is an osc edge.
class Divider {
public:
    struct Edges {
        bool tap8_rise = false;
        bool tap8_fall = false;
        bool fb_rise   = false;
    };

    Edges osc_edge();

    void set_n(int n) { n_ = n; }
    void set_restart(bool restart) { restart_ = restart; }
    int  n() const { return n_; }
    bool counting() const { return counting_; }

private:
    int  n_        = 16;
    bool restart_  = true;
    bool div2_     = false;
    int  quarter_  = 0;
    bool tap8_     = false;
    bool counting_ = false;
    int  count_    = 0;
};

}  // namespace model
