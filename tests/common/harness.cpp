// ------------------------------------------------------------------------
// harness.cpp  Test runner of the C++ tests
// ------------------------------------------------------------------------

#include "harness.h"

#include <cmath>
#include <cstdio>
#include <exception>
#include <iostream>
#include <sstream>

namespace harness {

namespace {

struct Failure {
    std::string message;
};

std::string case_folder_path;
std::string scratch_folder_path;

}  // namespace

std::vector<Case>& cases()
{
    static std::vector<Case> all;
    return all;
}

void check(bool ok, const std::string& what, const char* file, int line)
{
    if (!ok)
        throw Failure{std::string(file) + ":" + std::to_string(line) + ": " + what};
}

void check_near(double actual, double expected, double tolerance, const char* what,
                const char* file, int line)
{
    if (std::fabs(actual - expected) <= tolerance)
        return;
    std::ostringstream message;
    message.precision(12);
    message << what << " is " << actual << ", expected " << expected << " within " << tolerance;
    check(false, message.str(), file, line);
}

const std::string& case_folder()
{
    return case_folder_path;
}

const std::string& scratch_folder()
{
    return scratch_folder_path;
}

}  // namespace harness

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: " << argv[0] << " CASE_FOLDER SCRATCH_FOLDER\n";
        return 2;
    }
    harness::case_folder_path    = argv[1];
    harness::scratch_folder_path = argv[2];

    int passed = 0;
    int failed = 0;
    for (const harness::Case& test : harness::cases()) {
        std::string failure;
        try {
            test.body();
        } catch (const harness::Failure& error) {
            failure = error.message;
        } catch (const std::exception& error) {
            failure = std::string("unexpected exception: ") + error.what();
        }

        if (failure.empty()) {
            ++passed;
            std::cout << "pass  " << test.name << '\n';
        } else {
            ++failed;
            std::cout << "FAIL  " << test.name << "  " << failure << '\n';
        }
    }

    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
