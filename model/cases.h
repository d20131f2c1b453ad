// ------------------------------------------------------------------------
// cases.h  Self-checking cases of the logic bench
// ------------------------------------------------------------------------

#pragma once

#include <cstdint>
#include <string>

namespace model {

// Runs every case on the corner files design_tt, design_slow and
// design_fast in folder, prints one line a case and "failures = N", and
// returns N
int run_cases(const std::string& folder, std::uint64_t seed, const std::string& only);

}  // namespace model
