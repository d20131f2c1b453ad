// ------------------------------------------------------------------------
// params.cpp  Parameter file reader
// ------------------------------------------------------------------------

#include "params.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

namespace model {

namespace {

std::string trimmed(const std::string& text)
{
    const char* space = " \t\r\n";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

struct Field {
    std::string name;
    double*     value;
    bool        positive;
};

std::vector<Field> numeric_fields(Params& p)
{
    std::vector<Field> fields = {
        {"vdd_v",                       &p.vdd_v,                       true},
        {"ref_hz",                      &p.ref_hz,                      true},
        {"period_base_s",               &p.period_base_s,               true},
        {"period_dsm_s",                &p.period_dsm_s,                true},
        {"fll_jump",                    &p.fll_jump,                    false},
        {"fll_lag_s",                   &p.fll_lag_s,                   true},
        {"fll_delay_s",                 &p.fll_delay_s,                 false},
        {"fll_start_s",                 &p.fll_start_s,                 true},
        {"pushing_open_per_v",          &p.pushing_open_per_v,          false},
        {"fll_residue_per_v",           &p.fll_residue_per_v,           false},
        {"ring_period_jitter_s",        &p.ring_period_jitter_s,        false},
        {"ring_flicker_corner_hz",      &p.ring_flicker_corner_hz,      false},
        {"fll_phase_noise_dbc_hz_1mhz", &p.fll_phase_noise_dbc_hz_1mhz, false},
        {"bbpfd_offset_s",              &p.bbpfd_offset_s,              false},
        {"bbpfd_sigma_s",               &p.bbpfd_sigma_s,               false},
        {"ref_jitter_s",                &p.ref_jitter_s,                false},
    };
    for (int i = 0; i < 5; i++)
        fields.push_back({"period_coarse_bit" + std::to_string(i) + "_s",
                          &p.period_coarse_bit_s[i], true});
    for (int i = 0; i < 9; i++)
        fields.push_back({"period_fine_bit" + std::to_string(i) + "_s",
                          &p.period_fine_bit_s[i], true});
    for (int m = 1; m <= 4; m++)
        fields.push_back({"trim_ratio_m" + std::to_string(m) + "_s_per_s",
                          &p.trim_ratio_s_per_s[m - 1], true});
    fields.push_back({"fll_fast_lag_s", &p.fll_fast_lag_s, false});
    return fields;
}

}  // namespace

Params parse_params(const std::string& text, const std::string& source)
{
    std::map<std::string, std::string> entries;
    std::istringstream lines(text);
    std::string line;
    int number = 0;

    // Lines
    while (std::getline(lines, line)) {
        number++;
        line = trimmed(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw ParamError(source + ":" + std::to_string(number) + ": no '=' in line");
        std::string name  = trimmed(line.substr(0, equals));
        std::string value = trimmed(line.substr(equals + 1));
        if (name.empty())
            throw ParamError(source + ":" + std::to_string(number) + ": no field name");
        if (entries.count(name))
            throw ParamError(source + ": field " + name + " given twice");
        entries[name] = value;
    }

    Params p{};
    std::map<std::string, bool> known;

    // Corner
    known["corner"] = true;
    if (!entries.count("corner"))
        throw ParamError(source + ": missing field corner");
    p.corner = entries["corner"];
    if (p.corner != "tt" && p.corner != "slow" && p.corner != "fast")
        throw ParamError(source + ": field corner is not tt, slow or fast: '" + p.corner + "'");

    // Numbers
    for (const Field& field : numeric_fields(p)) {
        known[field.name] = true;
        auto entry = entries.find(field.name);
        if (entry == entries.end())
            throw ParamError(source + ": missing field " + field.name);
        const std::string& value = entry->second;
        char* end = nullptr;
        double number_value = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(number_value))
            throw ParamError(source + ": field " + field.name + " is not a number: '" + value + "'");
        if (field.positive && !(number_value > 0.0))
            throw ParamError(source + ": field " + field.name + " must be positive: '" + value + "'");
        *field.value = number_value;
    }

    for (const auto& entry : entries)
        if (!known.count(entry.first))
            throw ParamError(source + ": unknown field " + entry.first);

    // Noise levels must be physical
    if (p.ring_period_jitter_s < 0 || p.bbpfd_sigma_s < 0 || p.ref_jitter_s < 0
        || p.ring_flicker_corner_hz < 0)
        throw ParamError(source + ": a noise field is negative");
    // A negative jump is a fast pole in series with the lag, so it needs
    // its fast lag
    if (p.fll_jump < (p.fll_fast_lag_s > 0.0 ? -1.0 : 0.0) || p.fll_jump > 1.0)
        throw ParamError(source + ": field fll_jump is not between 0 and 1 (-1 and 1 with a fast lag)");
    if (p.fll_fast_lag_s < 0.0 || p.fll_fast_lag_s >= p.fll_lag_s)
        throw ParamError(source + ": field fll_fast_lag_s is not from 0 to below fll_lag_s");
    return p;
}

Params load_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError("cannot read parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

}  // namespace model
