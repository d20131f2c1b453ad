// ------------------------------------------------------------------------
// loop.h  Event queue closing the loop around the logic
// ------------------------------------------------------------------------

#pragma once

#include "detector.h"
#include "dco.h"
#include "divider.h"
#include "logic_adapter.h"
#include "noise.h"
#include "params.h"

#include <cstdint>
#include <functional>
#include <queue>
#include <vector>

namespace model {

// Reference edges with white jitter and an optional sinusoidal phase
// modulation (seconds of edge shift)
class Reference {
public:
    Reference(const Params& params, Random& random, bool noise)
        : period_s_(1.0 / params.ref_hz), jitter_s_(noise ? params.ref_jitter_s : 0.0),
          random_(random) {}

    // Starts at zero phase at start_s
    void set_modulation(double amplitude_s, double frequency_hz, double start_s)
    {
        modulation_s_     = amplitude_s;
        modulation_hz_    = frequency_hz;
        modulation_start_ = start_s;
    }

    // Every reference edge from time_s on moves by step_s
    void set_phase_step(double time_s, double step_s)
    {
        step_time_s_ = time_s;
        step_s_      = step_s;
    }

    double period_s() const { return period_s_; }
    double nominal_s(std::int64_t index) const { return start_s_ + index * period_s_; }
    double modulation_s(double time_s) const;
    double rise_s(std::int64_t index);

private:
    double  period_s_;
    double  jitter_s_;
    Random& random_;
    double  start_s_       = 5e-9;
    double  modulation_s_  = 0.0;
    double  modulation_hz_ = 0.0;
    double  modulation_start_ = 0.0;
    double  step_time_s_      = 0.0;
    double  step_s_           = 0.0;
};

struct FbEdge {
    double       time_s;
    std::int64_t ref_index;     // nearest nominal reference edge
};

struct LoopOptions {
    std::uint64_t seed  = 1;
    bool          noise = true;
    bool          clear_detector_on_restart = false;
};

class Loop {
public:
    Loop(const Params& params, const LoopOptions& options);

    // Run until time_s, or until stop() returns true after a ref edge
    void run_until(double time_s);
    bool run_until(double time_s, const std::function<bool()>& stop);

    // Fixed-time actions, run after the DCO has been advanced to them
    void at(double time_s, std::function<void()> action);

    double time_s() const { return time_s_; }
    std::int64_t ref_index() const { return ref_index_; }

    const Params& params() const { return params_; }
    Random&       random() { return random_; }
    Reference&    reference() { return reference_; }
    const Reference& reference() const { return reference_; }
    Dco&          dco() { return dco_; }
    Divider&      divider() { return divider_; }
    Detector&     detector() { return detector_; }
    LogicAdapter& logic() { return logic_; }
    const LogicOutputs& outputs() const { return logic_.outputs(); }

    // Records
    std::vector<FbEdge>  fb_edges;
    std::vector<double>  osc_edges;
    std::vector<uint8_t> bb_samples;
    bool record_osc = false;
    bool record_bb  = false;

    // Codes as they reach the core, after the FLL dead time
    DcoCode core_code() const { return core_code_; }

    std::function<void()> on_ref_rise;
    std::function<void()> on_code_arrival;
    std::function<void()> on_osc_edge;

    // Holds the logic's bb input at 0 or 1 in place of the detector; -1
    // returns it to the detector
    void force_bb(int value);

private:
    struct Event {
        double                time_s;
        std::uint64_t         order;
        std::function<void()> action;
        bool operator>(const Event& other) const
        {
            return time_s != other.time_s ? time_s > other.time_s : order > other.order;
        }
    };

    void ref_rise();
    void ref_fall();
    void osc_edge();
    void follow_outputs();

    const Params& params_;
    Random        random_;
    Reference     reference_;
    Dco           dco_;
    Divider       divider_;
    Detector      detector_;
    LogicAdapter  logic_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::uint64_t event_order_ = 0;

    double       time_s_      = 0.0;
    std::int64_t ref_index_   = -1;
    double       next_rise_s_ = 0.0;
    double       next_fall_s_ = 0.0;
    double       osc_phase_   = 0.0;

    bool    clear_on_restart_;
    int     bb_forced_ = -1;
    DcoCode logic_code_;
    DcoCode core_code_;
    bool    analog_on_ = false;
};

}  // namespace model
