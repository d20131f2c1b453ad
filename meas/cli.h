// ------------------------------------------------------------------------
// cli.h  Command line of suitra_meas
// ------------------------------------------------------------------------

#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

// Figures go to out only when the whole measurement succeeded. Returns the
// exit status: 0, or 2 after an error reported on err.
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
