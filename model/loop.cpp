// ------------------------------------------------------------------------
// loop.cpp  Event queue closing the loop around the logic
// ------------------------------------------------------------------------

#include "loop.h"

#include <cmath>
#include <limits>

namespace model {

namespace {

// Reset is held for the first reference cycles of every run
const double reset_release_s = 100e-9;

}  // namespace

// ------------------------------------------------------------------------
// Reference
// ------------------------------------------------------------------------

double Reference::modulation_s(double time_s) const
{
    if (modulation_s_ == 0.0 || time_s < modulation_start_)
        return 0.0;
    return modulation_s_ * std::sin(2.0 * M_PI * modulation_hz_ * (time_s - modulation_start_));
}

double Reference::rise_s(std::int64_t index)
{
    double nominal = nominal_s(index);
    double jitter  = jitter_s_ > 0.0 ? jitter_s_ * random_.gaussian() : 0.0;
    double step    = (step_s_ != 0.0 && nominal >= step_time_s_) ? step_s_ : 0.0;
    return nominal + jitter + modulation_s(nominal) + step;
}

// ------------------------------------------------------------------------
// Loop
// ------------------------------------------------------------------------

Loop::Loop(const Params& params, const LoopOptions& options)
    : params_(params),
      random_(options.seed),
      reference_(params, random_, options.noise),
      dco_(params, random_, options.noise),
      detector_(params, random_),
      clear_on_restart_(options.clear_detector_on_restart)
{
    logic_.set_reset(true);
    at(reset_release_s, [this] { logic_.set_reset(false); });

    ref_index_   = 0;
    next_rise_s_ = reference_.rise_s(0);
    next_fall_s_ = next_rise_s_ + 0.5 * reference_.period_s();
    ref_index_   = -1;

    logic_code_ = logic_.outputs().code;
    core_code_  = logic_code_;
    dco_.apply_code(core_code_);
    follow_outputs();
}

void Loop::at(double time_s, std::function<void()> action)
{
    events_.push({time_s, event_order_++, std::move(action)});
}

void Loop::run_until(double time_s)
{
    run_until(time_s, nullptr);
}

bool Loop::run_until(double time_s, const std::function<bool()>& stop)
{
    const double never = std::numeric_limits<double>::infinity();
    for (;;) {
        double osc_s   = dco_.time_of_phase(osc_phase_ + 1.0);
        double ref_s   = std::min(next_rise_s_, next_fall_s_);
        double event_s = events_.empty() ? never : events_.top().time_s;
        double next_s  = std::min(osc_s, std::min(ref_s, event_s));

        if (next_s > time_s) {
            dco_.advance_to(time_s);
            time_s_ = time_s;
            return false;
        }
        dco_.advance_to(next_s);
        time_s_ = next_s;

        if (event_s == next_s) {
            auto action = events_.top().action;
            events_.pop();
            action();
        } else if (ref_s == next_s) {
            if (next_rise_s_ <= next_fall_s_) {
                ref_rise();
                if (stop && stop())
                    return true;
            } else {
                ref_fall();
            }
        } else {
            osc_edge();
        }
    }
}

// ------------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------------

void Loop::ref_rise()
{
    ref_index_++;
    next_rise_s_ = reference_.rise_s(ref_index_ + 1);

    Detector::Decision decision = detector_.ref_edge(time_s_);
    if (decision.made) {
        bool bb = decision.bb;
        at(decision.time_s, [this, bb] { logic_.set_bb(bb_forced_ >= 0 ? bb_forced_ : bb); });
    }
    if (clear_on_restart_ && !divider_.counting())
        detector_.clear();

    logic_.ref_edge(true);
    follow_outputs();
    if (on_ref_rise)
        on_ref_rise();
}

void Loop::force_bb(int value)
{
    bb_forced_ = value;
    logic_.set_bb(value >= 0 ? value : detector_.bb());
}

void Loop::ref_fall()
{
    next_fall_s_ = next_rise_s_ + 0.5 * reference_.period_s();
    if (record_bb)
        bb_samples.push_back(detector_.bb());
    logic_.ref_edge(false);
    follow_outputs();
}

void Loop::osc_edge()
{
    osc_phase_ += 1.0;
    dco_.next_cycle();
    if (record_osc)
        osc_edges.push_back(time_s_);
    if (on_osc_edge)
        on_osc_edge();

    Divider::Edges edges = divider_.osc_edge();
    if (edges.tap8_rise)
        logic_.tap8_edge(true);
    if (edges.tap8_fall) {
        logic_.tap8_edge(false);
        follow_outputs();
    }

    if (edges.fb_rise) {
        double period  = reference_.period_s();
        auto   nearest = static_cast<std::int64_t>(
            std::floor((time_s_ - reference_.nominal_s(0)) / period + 0.5));
        fb_edges.push_back({time_s_, nearest});

        Detector::Decision decision = detector_.fb_edge(time_s_);
        if (decision.made) {
            bool bb = decision.bb;
            at(decision.time_s, [this, bb] { logic_.set_bb(bb_forced_ >= 0 ? bb_forced_ : bb); });
        }
    }
}

// Codes reach the core after the FLL's dead time, the divider and enable
// follow the logic at once
void Loop::follow_outputs()
{
    const LogicOutputs& out = logic_.outputs();
    divider_.set_n(out.n);
    divider_.set_restart(out.restart);


    if (out.code != logic_code_) {
        logic_code_ = out.code;
        DcoCode code = out.code;
        if (!analog_on_) {
            core_code_ = code;
            dco_.apply_code(code);
        } else {
            at(time_s_ + params_.fll_delay_s, [this, code] {
                core_code_ = code;
                dco_.apply_code(code);
                if (on_code_arrival)
                    on_code_arrival();
            });
        }
    }

    if (out.analog_en && !analog_on_) {
        analog_on_ = true;
        dco_.apply_code(core_code_);
        dco_.enable();
        at(time_s_ + params_.fll_start_s, [this] { dco_.finish_start(); });
    }
}

}  // namespace model
