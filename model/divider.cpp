// ------------------------------------------------------------------------
// divider.cpp  div2, programmable counter and tap8 divider
// ------------------------------------------------------------------------

#include "divider.h"

namespace model {

Divider::Edges Divider::osc_edge()
{
    Edges edges;
    div2_ = !div2_;

    // tap8 toggles every second div2 rising edge
    if (div2_) {
        quarter_ = (quarter_ + 1) % 2;
        if (quarter_ == 0) {
            tap8_ = !tap8_;
            edges.tap8_rise = tap8_;
            edges.tap8_fall = !tap8_;
        }
    }

    // Counter
    if (restart_) {
        counting_ = false;
        count_    = 0;
    } else if (counting_) {
        count_++;
        if (count_ >= n_) {
            count_ = 0;
            edges.fb_rise = true;
        }
    } else if (div2_) {
        counting_ = true;
        count_    = 0;
    }
    return edges;
}

}  // namespace model
