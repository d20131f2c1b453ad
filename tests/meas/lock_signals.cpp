// ------------------------------------------------------------------------
// lock_signals.cpp  Synthetic reference, feedback, osc and bb signals
// ------------------------------------------------------------------------

#include "lock_signals.h"

namespace signals {

LockSignals lock_signals(const LockRun& run)
{
    const std::size_t cycles = run.errors.size();
    const double stop = ref_start + (cycles - 1) * ref_period + run.tail;

    LockSignals lock;
    lock.ref = logic(clock_toggles(ref_start, ref_period, ref_period / 2, stop), 50e-12, stop);

    // fb high for 3 ns from each edge
    std::vector<double> toggles;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double rise = ref_start + k * ref_period + run.errors[k];
        toggles.push_back(rise);
        toggles.push_back(rise + 3e-9);
    }
    lock.fb = logic(toggles, run.fb_edge, stop);

    // osc rises 1.25 ns after each fb slot and falls 10 ps after the
    // reference edges, so counting falling edges would go wrong.
    const double osc_period = ref_period / run.n;
    toggles.clear();
    for (int m = 0; ; ++m) {
        const double rise = ref_start + osc_period / 2 + m * osc_period;
        if (rise + osc_period > stop)
            break;
        if (run.short_cycle > 0 && m == (run.short_cycle - 1) * run.n + run.n / 2)
            continue;
        toggles.push_back(rise);
        toggles.push_back(rise + osc_period / 2 + 10e-12);
    }
    lock.osc = logic(toggles, 30e-12, stop);

    // bb settles 1 ns after the reference edge
    toggles.clear();
    bool level = false;
    for (std::size_t k = 0; k < cycles; ++k) {
        if (run.bb[k] != level)
            toggles.push_back(ref_start + k * ref_period + 1e-9);
        level = run.bb[k];
    }
    lock.bb = logic(toggles, 50e-12, stop);

    return lock;
}

std::vector<meas::CodeRecord> code_records(const LockRun& run)
{
    std::vector<meas::CodeRecord> records;
    double word = 200;
    for (std::size_t k = 0; k < run.errors.size(); ++k) {
        if (!run.words.empty())
            word = run.words[k];
        else if (k > 0)
            word += run.bb[k - 1] ? -0.06 : 0.06;
        const bool tracking = run.tracking.empty() || run.tracking[k];
        records.push_back(meas::CodeRecord{ref_start + k * ref_period + 1e-9, tracking, word});
    }
    return records;
}

std::vector<meas::Cycle> measure_cycles(const LockRun& run)
{
    std::vector<meas::Cycle> cycles = measure_cycles(lock_signals(run));
    meas::attach_codes(cycles, code_records(run));
    return cycles;
}

std::vector<meas::Cycle> measure_cycles(const LockSignals& lock)
{
    const meas::Trace ref{lock.ref.time, lock.ref.value};
    meas::LockEdges edges;
    edges.ref_rise = meas::rising_edges(ref, mid);
    edges.ref_fall = meas::falling_edges(ref, mid);
    edges.fb_rise  = meas::rising_edges(meas::Trace{lock.fb.time, lock.fb.value}, mid);
    edges.osc_rise = meas::rising_edges(meas::Trace{lock.osc.time, lock.osc.value}, mid);
    return meas::reference_cycles(edges, meas::Trace{lock.bb.time, lock.bb.value}, mid);
}

}  // namespace signals
