// ------------------------------------------------------------------------
// table.h  ngspice wrdata tables and name = value figure files
// ------------------------------------------------------------------------

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fit {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string                                path;
    std::vector<double>                        time;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// A table written with wr_singlescale and wr_vecnames. Every row must have
// one number per name, time must rise, and the named columns must exist.
Table read_wrdata(const std::string& path, const std::vector<std::string>& names);

// Lines of "name = value"; other lines are skipped. A repeated name keeps
// its last value, as ngspice's own echo does.
using Figures = std::map<std::string, double>;
Figures read_figures(const std::string& path);
double figure(const Figures& figures, const std::string& name, const std::string& source);

}  // namespace fit
