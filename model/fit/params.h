// ------------------------------------------------------------------------
// params.h  Parameter file of the loop model
// ------------------------------------------------------------------------

#pragma once

#include "table.h"

#include <iosfwd>
#include <string>
#include <vector>

namespace fit {

// Every field that the loop model reads, in file order
const std::vector<std::string>& parameter_fields();

// Writes corner first, then every field from the figures. A field that no
// figure gives throws, naming it.
void write_parameters(std::ostream& out, const std::string& corner, const Figures& figures,
                      const std::vector<std::string>& notes);

}  // namespace fit
