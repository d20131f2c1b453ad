// ------------------------------------------------------------------------
// harness.h  Test harness of the measurement tests
// ------------------------------------------------------------------------

#pragma once

#include "../common/harness.h"

#define CHECK_THROWS(statement) CHECK_THROWS_AS(statement, meas::Error)
