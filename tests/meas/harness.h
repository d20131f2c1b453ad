// ------------------------------------------------------------------------
// harness.h  Test harness of the measurement tests
// ------------------------------------------------------------------------

#pragma once

#include "../common/harness.h"
#include "cli.h"

#include <sstream>
#include <string>
#include <vector>

#define CHECK_THROWS(statement) CHECK_THROWS_AS(statement, meas::Error)

namespace harness {

// suitra_meas's command line, run in the process
struct Result {
    int         status;
    std::string out;
    std::string err;
};

inline Result run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = meas::run(args, out, err);
    return Result{status, out.str(), err.str()};
}

}  // namespace harness
