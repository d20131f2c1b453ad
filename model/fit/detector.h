// ------------------------------------------------------------------------
// detector.h  Offset and resolution of the bang-bang detector
// ------------------------------------------------------------------------

#pragma once

#include "table.h"

#include <iosfwd>
#include <string>
#include <vector>

namespace fit {

// A cycle with fb at `skew_s` after ref. A preset cycle of large skew in
// the other direction comes before it, so that bb must change.
struct SkewCycle {
    double ref_s;        // ref rising edge at the detector input
    double skew_s;
    double sample_s;     // where the logic samples bb (falling ref edge)
};

struct DetectorFit {
    double switch_skew_s;     // fb - ref where the decision changes
    double offset_s;          // as the model reads it: bb high when fb - ref > -offset
    double regeneration_s;    // metastable time constant
    double sigma_s;           // rms width of the skews left undecided at the sample
    bool   high_when_late;    // bb high when fb is late
};

DetectorFit fit_detector(const Table& table, const std::string& bb_column,
                         const std::vector<SkewCycle>& cycles, double vdd_v);

}  // namespace fit

namespace fit {

// Skew sweep at 50 MHz: every skew twice, after a preset of each sign
struct SkewPlan {
    double period_s = 20e-9;
    double first_s  = 10e-9;
    double preset_s = 100e-12;
    double edge_s   = 40e-12;
    std::vector<double> skews_s;
};

std::vector<SkewCycle> skew_cycles(const SkewPlan& plan);
void write_skew_sources(std::ostream& out, const SkewPlan& plan, double vdd_v);
void write_skew_cycles(std::ostream& out, const std::vector<SkewCycle>& cycles);
std::vector<SkewCycle> read_skew_cycles(const std::string& path);

}  // namespace fit
