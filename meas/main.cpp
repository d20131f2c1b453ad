// ------------------------------------------------------------------------
// main.cpp  Entry point of suitra_meas
// ------------------------------------------------------------------------

#include "cli.h"

#include <iostream>

int main(int argc, char** argv)
{
    return meas::run(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
