// ------------------------------------------------------------------------
// params.cpp  Parameter file of the loop model
// ------------------------------------------------------------------------

#include "params.h"

#include <iomanip>
#include <ostream>

namespace fit {

const std::vector<std::string>& parameter_fields()
{
    static const std::vector<std::string> fields = [] {
        std::vector<std::string> f = {"vdd_v", "ref_hz", "period_base_s"};
        for (int bit = 0; bit < 5; ++bit)
            f.push_back("period_coarse_bit" + std::to_string(bit) + "_s");
        for (int bit = 0; bit < 9; ++bit)
            f.push_back("period_fine_bit" + std::to_string(bit) + "_s");
        f.push_back("period_dsm_s");
        for (int m = 1; m <= 4; ++m)
            f.push_back("trim_ratio_m" + std::to_string(m) + "_s_per_s");
        for (const char* name : {"fll_jump", "fll_fast_lag_s", "fll_lag_s", "fll_delay_s", "fll_start_s", "pushing_open_per_v",
                                 "fll_residue_per_v", "ring_period_jitter_s", "ring_flicker_corner_hz",
                                 "fll_phase_noise_dbc_hz_1mhz", "bbpfd_offset_s", "bbpfd_sigma_s",
                                 "ref_jitter_s"})
            f.push_back(name);
        return f;
    }();
    return fields;
}

void write_parameters(std::ostream& out, const std::string& corner, const Figures& figures,
                      const std::vector<std::string>& notes)
{
    if (corner != "tt" && corner != "slow" && corner != "fast")
        throw Error("corner is not tt, slow or fast: '" + corner + "'");
    for (const std::string& field : parameter_fields())
        figure(figures, field, "parameter set");

    for (const std::string& note : notes)
        out << "# " << note << "\n";
    out << std::left << std::setw(28) << "corner" << " = " << corner << "\n";
    out << std::setprecision(8);
    for (const std::string& field : parameter_fields())
        out << std::left << std::setw(28) << field << " = " << figures.at(field) << "\n";
}

}  // namespace fit
