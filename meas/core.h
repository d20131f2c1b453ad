// ------------------------------------------------------------------------
// core.h  Settled frequencies of the switched-capacitor core
// ------------------------------------------------------------------------

#pragma once

#include "waveform.h"

#include <string>
#include <vector>

namespace meas {

// ------------------------------------------------------------------------
// Design law
// ------------------------------------------------------------------------

struct BankDesign {
    double c_fix  = 1.67e-12;
    double c_unit = 0.60e-12;
    double c_fine = 2.5e-15;
    double c_res  = 30e-12;
};

// Kit replicas at the corner
struct CornerScale {
    double r_unit  = 0;  // R_u, ohm
    double c_scale = 0;  // cap_cmim over its design value
};

struct Code {
    int coarse = 0;
    int fine   = 0;
};

constexpr int fine_end = 511;

double sub_bank(const Code& code, const BankDesign& bank);

// f = 8/(R_u C_sub) with the corner's own R_u and C. The transistor core
// settles within about 2% of it and 11% under the law with the reservoir
// term 8/(R_u C_S), so the codes are chosen from this expression.
double law_hz(const Code& code, const CornerScale& scale, const BankDesign& bank);

// Nearest code for f in the band that leaves at least 100 fine LSB below it
Code code_for(double hz, const CornerScale& scale, const BankDesign& bank);

// f = 8/(R_u C_sub) + 8/(R_u C_S), both with the corner's C scale
double law_reservoir_hz(const Code& code, const CornerScale& scale, const BankDesign& bank);

// ------------------------------------------------------------------------
// Least overlapping bands
// ------------------------------------------------------------------------

// Bands coarse and coarse + 1 (the lower in frequency). The narrower band
// gives both of its edges, and its neighbour the edge that faces it.
struct BandPair {
    int    coarse = 0;
    int    narrow = 0;  // coarse or coarse + 1
    double law_overlap_pct = 0;
    Code   narrow_top;
    Code   narrow_bottom;
    Code   facing;
};

// Bands c and c + 1 with their overlap by the law
BandPair band_pair(int coarse, const CornerScale& scale, const BankDesign& bank);

// The least overlapping pair from the band holding 800 MHz down to the first
// band whose fine end reaches 385 MHz, as the bands bench picks it
BandPair least_pair(const CornerScale& scale, const BankDesign& bank);

// Measured overlap from the three settled edges, as a share of the narrower band
double overlap_pct(const BandPair& pair, double narrow_top_hz, double narrow_bottom_hz, double facing_hz);

// ------------------------------------------------------------------------
// Supply shift
// ------------------------------------------------------------------------

struct Shift {
    std::string name;
    double      pct = 0;  // signed, settled after the step over before it
};

// The step whose shift has the largest magnitude
Shift worst_shift(const std::vector<Shift>& shifts);

// beta = c_f/C_sub at the code in use, the core's own law
double fine_step_design(const Code& code, const BankDesign& bank);

// beta = (c_f/C_sub)(1 - 8/(f R0 C_S)), the plan's expression with its
// reservoir factor, which the core does not follow
double fine_step_plan(double hz, const Code& code, const CornerScale& scale, const BankDesign& bank);

// ------------------------------------------------------------------------
// Zero of the error current
// ------------------------------------------------------------------------

struct RatePoint {
    double rate_hz;    // tap8
    double current_a;  // error current averaged over whole periods
};

// Linear interpolation between two rates on either side of the zero. The
// current must rise with the rate (slope_sign = +1) or fall (-1).
double zero_rate(const RatePoint& first, const RatePoint& second, int slope_sign);

// Zero from one rate, with I = K (rate/zero - 1). K is the slope per Hz of
// tap8 times the zero, read on another code in the same run: the compared
// current, which the code does not change. The read must lie within
// one_rate_reach of its zero.
constexpr double one_rate_reach = 0.05;
double zero_from_one_rate(const RatePoint& point, double relative_slope_a);

// ------------------------------------------------------------------------
// Schedule
// ------------------------------------------------------------------------

// One code at one supply. A point read at two rates has one segment either
// side of its expected rate (offset +1 and -1); a point read at one rate has
// one at that rate (offset 0).
struct Point {
    std::string name;
    Code        code;
    double      supply      = 1;  // relative to the corner's
    double      expected_hz = 0;  // output frequency, 8 tap8 periods
};

struct Segment {
    std::size_t point   = 0;
    int         offset  = 0;      // rate at expected (1 + offset spread)
    double      tap_hz  = 0;
    int         periods = 0;
    double      start_s = 0;  // falling clock edge
    double      end_s   = 0;
};

struct PlanRule {
    double spread        = 0.03;  // rates at expected (1 -/+ spread)
    double clock_start_s = 60e-9;
    double first_s       = 0;     // power-on to the first window
    double code_s        = 0;     // settling after a code change on one side
    double rate_s        = 0;     // settling after a change of side
    double supply_s      = 0;     // settling after a supply step
    int    window        = 4;     // whole tap8 periods
    bool   sample        = false; // only the mismatch rows' points
    bool   two_rates     = false; // every point at two rates, to check one
};

struct Plan {
    std::vector<Point>   points;
    std::vector<Segment> segments;
    int                  window = 4;
    double               stop_s = 0;
};

// steps holds "up" and "down" in the order of the supply segments. The 800
// MHz code is read at two rates, which give the slope, and every other point
// at one.
Plan core_plan(const CornerScale& scale, const std::vector<std::string>& steps, const PlanRule& rule,
               const BankDesign& bank = BankDesign());

// Indices of a point's segments, in time order
std::vector<std::size_t> segments_of(const Plan& plan, std::size_t point);

// Index of a point's segment at an offset, or npos
std::size_t segment_at(const Plan& plan, std::size_t point, int offset);

// Index of the named point, or npos
std::size_t point_named(const Plan& plan, const std::string& name);

void write_schedule(const std::string& path, const Plan& plan);
Plan read_schedule(const std::string& path);

// PWL sources of the supply, the clock and the code bits
std::string pwl_sources(const Plan& plan, double vdd);

// ------------------------------------------------------------------------
// Measurement
// ------------------------------------------------------------------------

struct CoreSignals {
    std::string              tap8;
    std::string              error;     // current into err_n
    std::vector<std::string> m1;        // M1 drain current of each enabled unit
    std::vector<std::string> reservoir; // S of the same units
};

struct Window {
    double rate_hz   = 0;
    double current_a = 0;
    double drift_a   = 0;  // second half minus first
    std::vector<double> m1_a;
    std::vector<double> reservoir_v;
};

struct Settled {
    double              hz    = 0;  // output, 8 tap8 periods
    double              drift = 0;  // worst window drift as a fraction of f
    std::vector<double> m1_a;
    std::vector<double> reservoir_v;
};

// Limit on the difference between window halves, as a fraction of f.
// The supply residue's points (the 800 MHz code and its supply steps) take
// a tenth of the residue row over a 5% step, 2e-5. The band edges take 2e-4,
// about 0.1 of a point of overlap share against the overlap row's margin of
// about 40 points. The others take a tenth of one fine LSB, the carry rows'
// margin, 6e-5.
double settle_limit(const std::string& point);

Window read_window(const Waveform& wave, const CoreSignals& signals, const Segment& segment,
                   double threshold, int periods);

// Throws when the two rates do not hold the zero or a window drifts.
Settled settle_point(const Window& first, const Window& second, int slope_sign, double limit);

// One window and the run's K (see zero_from_one_rate)
Settled settle_one_rate(const Window& window, double relative_slope_a, double limit);

}  // namespace meas
