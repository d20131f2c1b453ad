// ------------------------------------------------------------------------
// design.h  Parameter file from the architecture's design values
// ------------------------------------------------------------------------

#pragma once

#include <string>

namespace model {

// Text of a parameter file for corner tt, slow or fast
std::string design_params(const std::string& corner);

}  // namespace model
