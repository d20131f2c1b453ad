// ------------------------------------------------------------------------
// harness.h  Minimal test harness of the C++ tests
// ------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

namespace harness {

using Body = void (*)();

struct Case {
    const char* name;
    Body        body;
};

std::vector<Case>& cases();

struct Register {
    Register(const char* name, Body body) { cases().push_back({name, body}); }
};

void check(bool ok, const std::string& what, const char* file, int line);
void check_near(double actual, double expected, double tolerance, const char* what,
                const char* file, int line);

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Folders from the command line
const std::string& case_folder();
const std::string& scratch_folder();

}  // namespace harness

#define TEST_CASE(name)                                      \
    static void name();                                      \
    static const harness::Register name##_case(#name, name); \
    static void name()

#define CHECK(expression) harness::check((expression), #expression, __FILE__, __LINE__)

#define CHECK_NEAR(actual, expected, tolerance) \
    harness::check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)

#define CHECK_THROWS_AS(statement, error_type)                             \
    do {                                                                   \
        bool thrown = false;                                               \
        try {                                                              \
            statement;                                                     \
        } catch (const error_type&) {                                      \
            thrown = true;                                                 \
        }                                                                  \
        harness::check(thrown, "throws: " #statement, __FILE__, __LINE__); \
    } while (0)
