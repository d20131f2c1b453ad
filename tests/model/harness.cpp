// ------------------------------------------------------------------------
// harness.cpp  Test runner of the model tests
// ------------------------------------------------------------------------

#include "harness.h"

#include <cmath>
#include <cstdio>
#include <exception>

namespace harness {

namespace {

int         failures_in_case = 0;
std::string folder;

}  // namespace

std::vector<Case>& cases()
{
    static std::vector<Case> all;
    return all;
}

const std::string& case_folder()
{
    return folder;
}

void check(bool ok, const std::string& what, const char* file, int line)
{
    if (!ok) {
        failures_in_case++;
        std::printf("  %s:%d: check failed: %s\n", file, line, what.c_str());
    }
}

void check_near(double actual, double expected, double tolerance, const char* what,
                const char* file, int line)
{
    if (!(std::fabs(actual - expected) <= tolerance)) {
        failures_in_case++;
        std::printf("  %s:%d: %s = %.9g, expected %.9g within %.3g\n", file, line, what,
                    actual, expected, tolerance);
    }
}

}  // namespace harness

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_tests CASE_FOLDER\n");
        return 2;
    }
    harness::folder = argv[1];

    int passed = 0, failed = 0;
    for (const harness::Case& test : harness::cases()) {
        harness::failures_in_case = 0;
        try {
            test.body();
        } catch (const std::exception& error) {
            harness::failures_in_case++;
            std::printf("  unexpected exception: %s\n", error.what());
        }
        if (harness::failures_in_case == 0) {
            passed++;
            std::printf("PASS %s\n", test.name);
        } else {
            failed++;
            std::printf("FAIL %s\n", test.name);
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
