// ------------------------------------------------------------------------
// logic_adapter.cpp  Verilated loop logic driven by model edges
// ------------------------------------------------------------------------

#include "logic_adapter.h"

#include "Vsuitra_logic.h"
#include "verilated.h"

namespace model {

LogicAdapter::LogicAdapter()
    : context_(std::make_unique<VerilatedContext>()),
      logic_(std::make_unique<Vsuitra_logic>(context_.get()))
{
    logic_->ref_clk   = 0;
    logic_->tap8_clk  = 0;
    logic_->rst_n     = 1;
    logic_->bb        = 0;
    logic_->reg_addr  = 0;
    logic_->reg_wdata = 0;
    logic_->reg_write = 0;
    evaluate();

    // The flops reset on a falling rst_n, and the synchronised resets
    // fall only after they have risen, so two clock cycles come first.
    for (int cycle = 0; cycle < 2; cycle++) {
        logic_->ref_clk  = 1;
        logic_->tap8_clk = 1;
        evaluate();
        logic_->ref_clk  = 0;
        logic_->tap8_clk = 0;
        evaluate();
    }
    logic_->rst_n = 0;
    evaluate();
}

LogicAdapter::~LogicAdapter()
{
    logic_->final();
}

void LogicAdapter::evaluate()
{
    logic_->eval();
    evaluations_++;

    outputs_.code.coarse = logic_->coarse;
    outputs_.code.fine   = logic_->fine;
    outputs_.code.dsm    = logic_->dsm;
    outputs_.code.trim   = logic_->trim;
    outputs_.rsel        = logic_->rsel;
    outputs_.n           = logic_->n;
    outputs_.restart     = logic_->restart;
    outputs_.analog_en   = logic_->analog_en;
    outputs_.out_en      = logic_->out_en;
    outputs_.lock        = logic_->lock;
    outputs_.cal_fail    = logic_->cal_fail;
    outputs_.trim_done   = logic_->trim_done;
    outputs_.mon_valid   = logic_->mon_valid;
    outputs_.mon_fail    = logic_->mon_fail;
}

void LogicAdapter::set_reset(bool asserted)
{
    logic_->rst_n = asserted ? 0 : 1;
    if (asserted)
        released_cycles_ = 0;
    evaluate();
}

void LogicAdapter::set_bb(bool bb)
{
    logic_->bb = bb;
}

void LogicAdapter::ref_edge(bool rising)
{
    // Bus set-up on the falling edge
    if (!rising) {
        if (writing_) {
            logic_->reg_write = 0;
            writing_ = false;
        }
        // Writes wait for the synchronised reset to release
        if (logic_->rst_n && released_cycles_ < 3)
            released_cycles_++;
        if (!writes_.empty() && released_cycles_ >= 3) {
            logic_->reg_addr  = writes_.front().address;
            logic_->reg_wdata = writes_.front().data;
            logic_->reg_write = 1;
            writes_.pop_front();
            writing_ = true;
        }
    }
    logic_->ref_clk = rising;
    evaluate();
}

void LogicAdapter::tap8_edge(bool rising)
{
    logic_->tap8_clk = rising;
    evaluate();
}

// The read mux is combinational, so the address is restored at once
int LogicAdapter::read(int address)
{
    int kept = logic_->reg_addr;
    logic_->reg_addr = address;
    logic_->eval();
    int data = logic_->reg_rdata;
    logic_->reg_addr = kept;
    logic_->eval();
    return data;
}

}  // namespace model
