// ------------------------------------------------------------------------
// waveform.h  Columns of an ngspice wrdata table
// ------------------------------------------------------------------------

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One signal against time, borrowed from a Waveform or a test
struct Trace {
    const std::vector<double>& time;
    const std::vector<double>& value;
};

struct Waveform {
    std::vector<double>                        time;
    std::map<std::string, std::vector<double>> columns;

    Trace trace(const std::string& name) const;
};

// Every row is checked, but only the named columns are kept. The scale
// column is time, or frequency for an .ac table, and fills Waveform::time.
Waveform read_wrdata(const std::string& path, const std::vector<std::string>& names,
                     const std::string& scale = "time");

}  // namespace meas
