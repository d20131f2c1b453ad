// ------------------------------------------------------------------------
// logic_adapter.h  Verilated loop logic driven by model edges
// ------------------------------------------------------------------------

#pragma once

#include "dco.h"

#include <cstdint>
#include <deque>
#include <memory>

class Vsuitra_logic;
class VerilatedContext;

namespace model {

struct LogicOutputs {
    DcoCode code;
    int  rsel      = 0;
    int  n         = 16;
    bool restart   = true;
    bool analog_en = false;
    bool out_en    = false;
    bool lock      = false;
    bool cal_fail  = false;
    bool trim_done = false;
    bool mon_valid = false;
    bool mon_fail  = false;
};

class LogicAdapter {
public:
    LogicAdapter();
    ~LogicAdapter();

    void set_reset(bool asserted);
    void set_bb(bool bb);
    void ref_edge(bool rising);
    void tap8_edge(bool rising);

    // Writes go out one at a time, set up on a falling ref edge and taken
    // on the next rising edge, as a bus master in the ref domain would.
    void write(int address, int data) { writes_.push_back({address, data}); }
    bool writes_pending() const { return !writes_.empty() || writing_; }
    int  read(int address);

    const LogicOutputs& outputs() const { return outputs_; }
    std::uint64_t evaluations() const { return evaluations_; }

private:
    struct Write {
        int address;
        int data;
    };

    void evaluate();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsuitra_logic>    logic_;
    std::deque<Write> writes_;
    bool              writing_ = false;
    int               released_cycles_ = 0;
    LogicOutputs      outputs_;
    std::uint64_t     evaluations_ = 0;
};

}  // namespace model
